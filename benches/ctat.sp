* tsense_ctat testbench: VCTAT over -10 to 20 C and stage headroom
xbias vdd 0 vbp vbn tsense_bias
xdut vdd 0 vbp vbn vctat h3 c2 tsense_ctat
vdd vdd 0 {vdd}

.control
set num_threads=1
let vctat_at = vector(5)
let margin = vector(5)
let i = 0
foreach t -10 -2.5 5 12.5 20
  option temp=$t
  op
  let vt = 1.380649e-23 * ($t + 273.15) / 1.602176634e-19

  * Vds of each device in the order of spice/sizes.tcl
  let vds = vector(11)
  let vds[0] = v(vdd) - v(xdut.c1)
  let vds[1] = v(xdut.c1) - v(xdut.h1)
  let vds[2] = v(xdut.h1)
  let vds[3] = v(xdut.c1) - v(xdut.h2)
  let vds[4] = v(c2)
  let vds[5] = v(xdut.h2)
  let vds[6] = v(vdd) - v(c2)
  let vds[7] = v(c2) - v(h3)
  let vds[8] = v(vctat)
  let vds[9] = v(h3)
  let vds[10] = v(vdd) - v(vctat)
  let margin[i] = minimum(vds) - 4 * vt
  let vctat_at[i] = v(vctat)
  let i = i + 1
end
let vctat_m10 = vctat_at[0]
let vctat_m2p5 = vctat_at[1]
let vctat_5 = vctat_at[2]
let vctat_12p5 = vctat_at[3]
let vctat_20 = vctat_at[4]
let vctat_depth_5 = v(vdd) - vctat_at[2]
let vctat_slope_uv_k = (vctat_at[4] - vctat_at[0]) / 30 * 1e6
let vds_margin_mv = minimum(margin) * 1e3
print vctat_m10 vctat_m2p5 vctat_5 vctat_12p5 vctat_20 vctat_depth_5 vctat_slope_uv_k vds_margin_mv
.endc
.end
