* tsense_ptat testbench: VPTAT over -10 to 20 C and core headroom
xbias vdd 0 vbp vbn tsense_bias
xdut vdd 0 vbp vbn vptat tsense_ptat
vdd vdd 0 {vdd}

.control
set num_threads=1
let vptat_at = vector(5)
let margin = vector(5)
let i = 0
foreach t -10 -2.5 5 12.5 20
  option temp=$t
  op
  let vt = 1.380649e-23 * ($t + 273.15) / 1.602176634e-19
  let vds = vector(7)
  let vds[0] = v(xdut.v1)
  let vds[1] = v(xdut.g1) - v(xdut.v1)
  let vds[2] = v(xdut.g2) - v(xdut.v1)
  let vds[3] = v(vdd) - v(vptat)
  let vds[4] = v(vptat)
  let vds[5] = v(vdd) - v(xdut.g1)
  let vds[6] = v(vdd) - v(xdut.g2)
  let margin[i] = minimum(vds) - 4 * vt
  let vptat_at[i] = v(vptat)
  let i = i + 1
end
let vptat_m10 = vptat_at[0]
let vptat_m2p5 = vptat_at[1]
let vptat_5 = vptat_at[2]
let vptat_12p5 = vptat_at[3]
let vptat_20 = vptat_at[4]
let vptat_slope_uv_k = (vptat_at[4] - vptat_at[0]) / 30 * 1e6
let vds_margin_mv = minimum(margin) * 1e3
print vptat_m10 vptat_m2p5 vptat_5 vptat_12p5 vptat_20 vptat_slope_uv_k vds_margin_mv
.endc
.end
