tgate_ron: on-resistance of tgate_in, tgate_fb and sw_vcm over the signal range

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.9

* TRANSMISSION GATES
* Each b terminal sits 10 mV below its a terminal, so r = 10 mV / i.
vsignal signal 0 0.9
vdrop_in signal b_in 10m
xin signal b_in vdd vss vdd vss tgate_in
vdrop_fb signal b_fb 10m
xfb signal b_fb vdd vss vdd vss tgate_fb

* VCM SWITCH
vtop top 0 0.9
vdrop_vcm top b_vcm 10m
xvcm top b_vcm vdd vcm sw_vcm

.control
set num_threads=1

* SWEEPS
dc vsignal 0.4 1.4 0.01
let r_in = 10m / (-i(vdrop_in))
let r_fb = 10m / (-i(vdrop_fb))
meas dc ron_in_max max r_in
meas dc ron_fb_max max r_fb
set ron_in = $&ron_in_max
set ron_fb = $&ron_fb_max

dc vtop 0.88 0.92 0.005
let r_vcm = 10m / (-i(vdrop_vcm))
meas dc ron_vcm_max max r_vcm
set ron_vcm = $&ron_vcm_max

* LIMITS
if $ron_in le 3000 and $ron_fb le 1500 and $ron_vcm le 1500
  echo "tgate_ron PASS"
else
  echo "tgate_ron FAIL"
end
.endc
.end
