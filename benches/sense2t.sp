* tsense_2t testbench: 2-T output over -10 to 20 C and M1 headroom
xdut vdd 0 vout tsense_2t
vdd vdd 0 {vdd}

.control
set num_threads=1
let vout_at = vector(5)
let margin = vector(5)
let i = 0
foreach t -10 -2.5 5 12.5 20
  option temp=$t
  op
  let vt = 1.380649e-23 * ($t + 273.15) / 1.602176634e-19
  * M2 is the diode, its Vds the output itself (tens of mV by design), so
  * only M1's Vds counts for headroom.
  let margin[i] = v(vdd) - v(vout) - 4 * vt
  let vout_at[i] = v(vout)
  let i = i + 1
end
let vout_m10 = vout_at[0]
let vout_m2p5 = vout_at[1]
let vout_5 = vout_at[2]
let vout_12p5 = vout_at[3]
let vout_20 = vout_at[4]
let vds_margin_mv = minimum(margin) * 1e3
print vout_m10 vout_m2p5 vout_5 vout_12p5 vout_20 vds_margin_mv
.endc
.end
