* tank_tb: quality factor of tank_caps' differential admittance at 2.4 GHz, every band code at vctrl 0.45 and 1.35 V
* The cell is driven differentially by a 1 A AC current and held at 0 V DC through 1 GOhm from
* each end (0.5 nS across the port, a millionth of the cell's loss at Q = 25). Each band pin sits
* at vdd times its code bit (s4-s0, 0 or 1), so the code is set by altering s4-s0.

xdut p n vctrl band4 band3 band2 band1 band0 vb vdd 0 tank_caps
rdp p 0 1e9
rdn n 0 1e9
iac n p dc 0 ac 1

vdd vdd 0 {vdd}
vctrl vctrl 0 0.45
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
bb4 band4 0 v = v(vdd)*v(s4)
bb3 band3 0 v = v(vdd)*v(s3)
bb2 band2 0 v = v(vdd)*v(s2)
bb1 band1 0 v = v(vdd)*v(s1)
bb0 band0 0 v = v(vdd)*v(s0)

.control
set num_threads=1
* The running lowest Q and its point are kept in variables, which outlive each AC run's plot.
* Every point must show a loss, else no figure is printed.
set qmin = 1e30
set worst = -1
set points = 0
set lossless = 0
foreach vc 0.45 1.35
  alter vctrl dc = $vc
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let c = $code
    let b4 = floor(c/16)
    let b3 = floor(c/8) - 2*floor(c/16)
    let b2 = floor(c/4) - 2*floor(c/8)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b0 = c - 2*floor(c/2)
    alter vs4 dc = $&b4
    alter vs3 dc = $&b3
    alter vs2 dc = $&b2
    alter vs1 dc = $&b1
    alter vs0 dc = $&b0
    ac lin 1 2.4e9 2.4e9
    let y = 1/(v(p) - v(n))
    let q = imag(y)/real(y)
    let index = $code + 32*($vc gt 1)
    let qm = $qmin
    let lower = q lt qm
    let qm = lower*q + (1 - lower)*qm
    let wi = lower*index + (1 - lower)*$worst
    let np = $points + 1
    let nl = $lossless + (real(y) le 0)
    set qmin = "$&qm"
    set worst = "$&wi"
    set points = "$&np"
    set lossless = "$&nl"
    destroy all
  end
end
let q_min = $qmin
let q_min_code = $worst - 32*floor($worst/32)
let q_min_vctrl = 0.45 + 0.9*floor($worst/32)
if $lossless = 0 and $points = 64
  echo "q_min = $&q_min"
  echo "q_min_code = $&q_min_code"
  echo "q_min_vctrl = $&q_min_vctrl"
else
  echo "tank_tb: $lossless of $points points show no loss; no figure"
end
.endc
.end
