# One access point a pin serves this block and takes a third of the stock pin access time
rename pin_access stock_pin_access
proc pin_access {args} { stock_pin_access -min_access_points 1 {*}$args }
