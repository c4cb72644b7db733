tgate_ron: on-resistance of tgate_in, tgate_fb, sw_vcm and the CMFB switch over the signal range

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

* CMFB SWITCH
* The common-mode loop switches are plain devices inside the OTA core, so this
* pair repeats their sizes and must be kept equal to them.
vswitch switch 0 0.7
vdrop_cm switch b_cm 10m
xcmn switch vdd b_cm vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1
xcmp switch vss b_cm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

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

* The switched capacitor is an 8.45 um MIM capacitor at the high capacitance
* corner (170 fF), which the nominal models of this test do not apply.
dc vswitch 0.3 1.1 0.005
let r_cm = 10m / (-i(vdrop_cm))
meas dc ron_cm_max max r_cm
let tau_cm = ron_cm_max * 170f
echo "tau_cm = $&tau_cm"
set tau = $&tau_cm

* LIMITS
if $ron_in le 3000 and $ron_fb le 1500 and $ron_vcm le 1500 and $tau le 5e-9
  echo "tgate_ron PASS"
else
  echo "tgate_ron FAIL"
end
.endc
.end
