lentune native diode characterisation (nfet_03v3_nvt, diode-connected)

* device under test
.param wd=0.42 ld=0.5
Xd a a s 0 sky130_fd_pr__nfet_03v3_nvt w={wd} l={ld} ad={wd*0.29} as={wd*0.29}
+ pd={2*(wd+0.29)} ps={2*(wd+0.29)}

* anode to source, source to substrate
Vd a s dc 0
Vs s 0 dc 0

.control
set num_threads=1
save vd#branch

* V_SB = 0
dc vd -0.4 0.3 0.005
let sweep = "v-sweep"
let ifwd = -i(vd)
wrdata diode_vsb0.txt ifwd

* Points 40, 90 and 120 of the sweep are -0.2, +0.05 and +0.2 V. Read them
* by index and check the sweep there, because a failed meas keeps an old value.
if abs(sweep[40] + 0.2) < 1e-9 & abs(sweep[90] - 0.05) < 1e-9 & abs(sweep[120] - 0.2) < 1e-9
  let i_fwd_0p05_ua = 1e6*ifwd[90]
  let i_fwd_0p2_ua = 1e6*ifwd[120]
  let i_rev_0p2_ua = -1e6*ifwd[40]
  echo i_fwd_0p05_ua = $&i_fwd_0p05_ua
  echo i_fwd_0p2_ua = $&i_fwd_0p2_ua
  echo i_rev_0p2_ua = $&i_rev_0p2_ua
else
  echo error: the V_SB = 0 sweep missed its points
end

* V_SB = 1 V
alter vs dc=1
dc vd -0.4 0.3 0.005
let sweep = "v-sweep"
let ifwd = -i(vd)
wrdata diode_vsb1.txt ifwd

if abs(sweep[40] + 0.2) < 1e-9 & abs(sweep[90] - 0.05) < 1e-9 & abs(sweep[120] - 0.2) < 1e-9
  let i_fwd_0p05_vsb1_ua = 1e6*ifwd[90]
  let i_fwd_0p2_vsb1_ua = 1e6*ifwd[120]
  let i_rev_0p2_vsb1_ua = -1e6*ifwd[40]
  echo i_fwd_0p05_vsb1_ua = $&i_fwd_0p05_vsb1_ua
  echo i_fwd_0p2_vsb1_ua = $&i_fwd_0p2_vsb1_ua
  echo i_rev_0p2_vsb1_ua = $&i_rev_0p2_vsb1_ua
else
  echo error: the V_SB = 1 V sweep missed its points
end
.endc
.end
