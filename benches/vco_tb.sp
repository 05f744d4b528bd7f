vco_tb stub
.control
set num_threads=1
echo "x = 1"
.endc
.end
