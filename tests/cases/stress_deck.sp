device-voltage test deck
.include stress_net.spice
vdd vdd 0 1.8
xdut a b on onb vdd 0 wrap
.control
* stress: save
run
* stress: write
.endc
.end
