* tsense_ctat mismatch testbench: VCTAT at 5 C
xbias vdd 0 vbp vbn tsense_bias
xdut vdd 0 vbp vbn vctat tsense_ctat
vdd vdd 0 {vdd}

.control
set num_threads=1
option temp=5
op
let vctat_5 = v(vctat)
print vctat_5
.endc
.end
