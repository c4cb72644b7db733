* ota_core open-loop DC gain over the output swing

* SUPPLY AND REFERENCES
.param tramp=1u tclk=1.5u
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 2
Vss vss 0 0
Vcmsrc vcms 0 pwl(0 0 {tramp} 0.9)
Rcm vcms vcm 1k
Ccm vcm 0 100p
Iref iref 0 pwl(0 0 {tramp} 10u)
Riref iref 0 10Meg
Ciref iref 0 1p

* INPUTS
Vcmin cmi 0 pwl(0 0 {tramp} 0.9)
Vdiff inps cmi dc 0
Rinp inps inp 1k
Rinn cmi inn 1k

* CMFB PHASES, RESET AND TRIM
* The ramps hold their final values for the DC analyses. Every phase source then leaves the
* switched-capacitor CMFB open, and the reset is released.
Vcm1 cm1s 0 dc 0 pulse(0 {vdd} {tclk} 0.2n 0.2n 96n 200n)
Vcm1b cm1bs 0 dc {vdd} pulse({vdd} 0 {tclk} 0.2n 0.2n 96n 200n)
Vcm2 cm2s 0 dc 0 pulse(0 {vdd} {tclk+100n} 0.2n 0.2n 96n 200n)
Vcm2b cm2bs 0 dc {vdd} pulse({vdd} 0 {tclk+100n} 0.2n 0.2n 96n 200n)
Rcm1 cm1s cm1 50
Rcm1b cm1bs cm1b 50
Rcm2 cm2s cm2 50
Rcm2b cm2bs cm2b 50
Vrst rsts 0 pwl(0 0 {tramp} {vdd})
Vrstb rstbs 0 pwl(0 0 {tramp} 0)
Rrst rsts rst 50
Rrstb rstbs rstb 50
Vhigh high 0 pwl(0 0 {tramp} {vdd})
Rt0 vss trim0 100
Rt1 vss trim1 100
Rt2 vss trim2 100
Rt3 vss trim3 100
Rt4 vss trim4 100
Rt5 high trim5 100

* AMPLIFIER
Xbias vdd vss iref vbn vbnc vbp vbpc bias
Xota vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cm1 cm1b cm2 cm2b rst rstb trim0 trim1 trim2 trim3 trim4 trim5 ota_core

* SAR LOAD
* Plain switches stand in for the SAR transmission gate until that cell exists.
XMsarnp outp vdd sarp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMsarpp outp vss sarp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XCsarp sarp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XMsarnn outn vdd sarn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XMsarpn outn vss sarn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XCsarn sarn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* CMFB HOLD FIXTURE
* The switched-capacitor control node has no DC path. The transient settles it with the outputs
* in reset. For the DC analyses this source then stands for the charge that the sense capacitors
* hold, from the output common mode to the control node, so the output common-mode loop stays closed.
Rsenp outp avg 1e9
Rsenn outn avg 1e9
Vhold avg nhold dc 0
Rhold nhold xota.vctl 1e12

.save v(vsup) v(avg) v(outp) v(outn) v(xota.vctl) v(inp) v(inn) @m.xota.xm_loada.msky130_fd_pr__pfet_01v8[vds] @m.xota.xm_loada.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vdsat] @m.xota.xm_loadb.msky130_fd_pr__pfet_01v8[vds] @m.xota.xm_loadb.msky130_fd_pr__pfet_01v8[vdsat] @m.xota.xm_drvb.msky130_fd_pr__nfet_01v8[vds] @m.xota.xm_drvb.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* SETTLE THE CMFB
tran 5n 5u
let vsettled = v(xota.vctl)[length(v(xota.vctl))-1]
let cmsettled = v(avg)[length(v(avg))-1]
let shift = cmsettled - vsettled
echo "vctl_v = $&vsettled"
echo "outcm_settled_v = $&cmsettled"
alter Vhold dc = shift
alter Rhold = 1
let supply = v(vsup)[length(v(vsup))-1]
alter Vsup dc = supply
alter Vhigh dc = supply
alter Vrstb dc = supply
alter Vrst dc = 0
alter Vcmsrc dc = 0.9
alter Vcmin dc = 0.9
alter Iref dc = 10u

* FIND THE OFFSET
dc Vdiff -10m 10m 20u
let vod = v(outp)-v(outn)
meas dc vos when vod=0
let vos_uv = vos*1e6
echo "vos_uv = $&vos_uv"
let lo = vos - 400u
let hi = vos + 400u

* FINE SWEEP
dc Vdiff $&lo $&hi 0.5u
let vod = v(outp)-v(outn)
let vid = v(inp)-v(inn)
let gain = deriv(vod)/deriv(vid)
let inside = (vod ge -1) * (vod le 1)
let masked = gain*inside + 1e9*(1-inside)
let gmin = vecmin(masked)
let gain_db = 20*log10(gmin)
meas dc gmid find gain when vod=0
let gain_mid_db = 20*log10(gmid)
echo "gain_db = $&gain_db"
echo "gain_mid_db = $&gain_mid_db"

* SATURATION MARGINS AT THE SWING ENDS
meas dc vdsp_top find @m.xota.xm_loada.msky130_fd_pr__pfet_01v8[vds] when vod=1
meas dc vdsatp_top find @m.xota.xm_loada.msky130_fd_pr__pfet_01v8[vdsat] when vod=1
meas dc vdsn_bot find @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vds] when vod=-1
meas dc vdsatn_bot find @m.xota.xm_drva.msky130_fd_pr__nfet_01v8[vdsat] when vod=-1
let outcm = (v(outp)+v(outn))/2
meas dc outcm_top find outcm when vod=1
meas dc outcm_bot find outcm when vod=-1
let pmos_margin_v = abs(vdsp_top) - abs(vdsatp_top)
let nmos_margin_v = vdsn_bot - vdsatn_bot
echo "pmos_sat_margin_v = $&pmos_margin_v"
echo "nmos_sat_margin_v = $&nmos_margin_v"
.endc
.end
