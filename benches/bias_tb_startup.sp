* bias start-up bench (placeholder to read the header)
XR1 a 0 0 sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
V1 a 0 1
.control
set num_threads=1
op
let r = 1/(-i(V1))
echo "r_ohm = $&r"
.endc
.end
