* bank_cap: cap_bank alone, its differential capacitance at 7.0 GHz for each of the 32 codes and the DNL of its steps
*
* Row bank_dnl of the cap_bank specification (iresclk specification, section Checks): the
* largest departure of a code-to-code step of the bank's differential capacitance at 7.0 GHz
* from the mean step, over all 31 steps, in mean steps. signoff supplies the models, the
* corner's temperature and parameters, and the cell cap_bank (its extracted layout, or with
* --schematic its schematic); the kit's standard cells come from the configuration's
* [spice] include.
*
* The bank as the IP uses it: both tank ports at vdd (the coil's centre tap holds the tanks'
* common mode there), the code lines driven by the kit's sg13g2_buf_1, as the logic's output
* cells drive them in the IP (each buffer's input from the code's bit, 0 or vdd; the buffers
* on the same supply as the bank's bias devices). A balanced AC drive, +0.5 V on p and -0.5 V
* on n about vdd, gives the differential capacitance
*     Cd = Im(i_d) / (2 pi f),   i_d = (i_p - i_n) / 2,   v(p) - v(n) = 1 V,
* with i_p, i_n the currents into the bank at p and n: for the bank's pi network (Cp and Cn
* to ground, Cpn between the ports) Cd = Cpn + (Cp + Cn) / 4, the capacitance the tank sees.
* One AC point at 7.0 GHz a code; the control section steps the code with alterparam, so
* the 32 runs share one netlist.
*
* Prints (fF and mean steps): cd_code0_ff, cd_code31_ff, step_mean_ff, step_min_ff,
* step_max_ff, and dnl_lsb = max over the 31 steps of |step - mean| / mean; none of them when a
* code's AC run gave no capacitance (the row then fails as not measured).

.param code = 0
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

vsup vdd 0 {vdd}
vss vss 0 0
* the tank ports: DC at vdd, balanced AC
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180
* the code: each bit's level into a kit buffer, whose output drives the code line
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
vc4 c4 0 {b4*vdd}
xb0 d0 c0 vdd vss sg13g2_buf_1
xb1 d1 c1 vdd vss sg13g2_buf_1
xb2 d2 c2 vdd vss sg13g2_buf_1
xb3 d3 c3 vdd vss sg13g2_buf_1
xb4 d4 c4 vdd vss sg13g2_buf_1
xbank p n d0 d1 d2 d3 d4 vdd vss cap_bank

.control
set fcap = 7e9
setplot const
* every code's capacitance starts at -1: a code whose run failed keeps it, and no figure is printed
let cd = vector(32) * 0 - 1
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 1 $fcap $fcap
* i(v) is the current into the source's + terminal, so the current into the bank is -i(v)
  let idiff = (i(vn) - i(vp)) / 2
  let cdk = imag(idiff) / (2 * pi * $fcap)
  set cdval = "$&cdk"
  let const.cd[k] = $cdval
  let k = k + 1
end
setplot const
let steps = vector(31)
let j = 0
while j < 31
  let steps[j] = cd[j + 1] - cd[j]
  let j = j + 1
end
let smean = (cd[31] - cd[0]) / 31
let dev = abs(steps - smean) / smean
let dnl = maximum(dev)
let c0ff = cd[0] * 1e15
let c31ff = cd[31] * 1e15
let smeanff = smean * 1e15
let sminff = minimum(steps) * 1e15
let smaxff = maximum(steps) * 1e15
* the figures only when every code was measured (a capacitance above zero); else none, so
* that the row fails as not measured
let cdmin = minimum(cd)
if cdmin > 0
  echo "cd_code0_ff = $&c0ff"
  echo "cd_code31_ff = $&c31ff"
  echo "step_mean_ff = $&smeanff"
  echo "step_min_ff = $&sminff"
  echo "step_max_ff = $&smaxff"
  echo "dnl_lsb = $&dnl"
else
  echo "bank_cap: FAILED: a code's capacitance was not measured (smallest $&cdmin F); no figure"
end
.endc
.end
