* tsense_bias testbench: supply current, branch current, start-up and headroom
xdut vdd 0 vbp vbn tsense_bias
vdd vdd 0 pwl(0 0 10u {vdd})

* one unit of the vbn mirror (5/2, the spec's NMOS mirror unit) reads the branch
xmirror_n dn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
vn dn 0 1.0
btemp temp_c 0 v=temper

.control
set num_threads=1
* Gear integration, because the trapezoidal rule leaves the mirror current
* alternating by about 1 percent from step to step, which the settling test
* reads as a source that never settles.
option method=gear
tran 0.1u 300u
let last = length(time) - 1
let vt = 1.380649e-23 * (v(temp_c)[last] + 273.15) / 1.602176634e-19

* settling of the mirrored branch current
let ibranch = -i(vn)
let final = ibranch[last]
let k = last
while k > 0
  if abs(ibranch[k] - final) > 0.01 * abs(final)
    break
  end
  let k = k - 1
end
let t_start_us = time[k] * 1e6

* a dead source or a current still moving at the end reads as the whole run
let j = last
while time[j] > 280u
  let j = j - 1
end
if final < 1e-9
  let t_start_us = time[last] * 1e6
end
if abs(ibranch[j] - final) > 0.01 * abs(final)
  let t_start_us = time[last] * 1e6
end

* the mean of the last 20 us
let n20 = 0
let sum = 0
let j = last
while time[j] > 280u
  let sum = sum - i(vdd)[j]
  let n20 = n20 + 1
  let j = j - 1
end
let i_total_na = sum / n20 * 1e9
let i_branch_na = final * 1e9

* core headroom at the end of the run
let vddf = v(vdd)[last]
let vbpf = v(vbp)[last]
let vbnf = v(vbn)[last]
let vcf = v(xdut.vc)[last]
let vrf = v(xdut.vr)[last]
let vds = vector(5)
let vds[0] = vddf - vcf
let vds[1] = vddf - vbpf
let vds[2] = vbnf
let vds[3] = vcf - vbnf
let vds[4] = vbpf - vrf
let vds_margin_mv = (minimum(vds) - 4 * vt) * 1e3
let vr_mv = vrf * 1e3

print i_total_na i_branch_na t_start_us vds_margin_mv vr_mv
.endc
.end
