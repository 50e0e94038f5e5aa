probe of header
x1 vcc 0 ib bias
vcc vcc 0 {vdd}
.control
op
print v(ib)
echo "x = 1"
.endc
.end
