* ota_core trim DAC offset at every code
.include fixture.sp

* SUPPLY AND REFERENCES
Vsup vdd 0 {vdd}
Vss vss 0 0
Vcmsrc vcms 0 0.9
Rcm vcms vcm 1k
Ccm vcm 0 100p
Iref iref 0 10u
Riref iref 0 10Meg
Ciref iref 0 1p

* TRIM CODE
* The code counts up from 0 to 63, one code every 150 ns.
Vtrim0 trims0 0 pwl(0n 0 150n 0 151n {vdd} 300n {vdd} 301n 0 450n 0 451n {vdd} 600n {vdd} 601n 0
+ 750n 0 751n {vdd} 900n {vdd} 901n 0 1050n 0 1051n {vdd} 1200n {vdd} 1201n 0 1350n 0 1351n {vdd}
+ 1500n {vdd} 1501n 0 1650n 0 1651n {vdd} 1800n {vdd} 1801n 0 1950n 0 1951n {vdd} 2100n {vdd} 2101n 0
+ 2250n 0 2251n {vdd} 2400n {vdd} 2401n 0 2550n 0 2551n {vdd} 2700n {vdd} 2701n 0 2850n 0 2851n {vdd}
+ 3000n {vdd} 3001n 0 3150n 0 3151n {vdd} 3300n {vdd} 3301n 0 3450n 0 3451n {vdd} 3600n {vdd} 3601n 0
+ 3750n 0 3751n {vdd} 3900n {vdd} 3901n 0 4050n 0 4051n {vdd} 4200n {vdd} 4201n 0 4350n 0 4351n {vdd}
+ 4500n {vdd} 4501n 0 4650n 0 4651n {vdd} 4800n {vdd} 4801n 0 4950n 0 4951n {vdd} 5100n {vdd} 5101n 0
+ 5250n 0 5251n {vdd} 5400n {vdd} 5401n 0 5550n 0 5551n {vdd} 5700n {vdd} 5701n 0 5850n 0 5851n {vdd}
+ 6000n {vdd} 6001n 0 6150n 0 6151n {vdd} 6300n {vdd} 6301n 0 6450n 0 6451n {vdd} 6600n {vdd} 6601n 0
+ 6750n 0 6751n {vdd} 6900n {vdd} 6901n 0 7050n 0 7051n {vdd} 7200n {vdd} 7201n 0 7350n 0 7351n {vdd}
+ 7500n {vdd} 7501n 0 7650n 0 7651n {vdd} 7800n {vdd} 7801n 0 7950n 0 7951n {vdd} 8100n {vdd} 8101n 0
+ 8250n 0 8251n {vdd} 8400n {vdd} 8401n 0 8550n 0 8551n {vdd} 8700n {vdd} 8701n 0 8850n 0 8851n {vdd}
+ 9000n {vdd} 9001n 0 9150n 0 9151n {vdd} 9300n {vdd} 9301n 0 9450n 0 9451n {vdd})
Vtrim1 trims1 0 pwl(0n 0 300n 0 301n {vdd} 600n {vdd} 601n 0 900n 0 901n {vdd} 1200n {vdd} 1201n 0
+ 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0 2100n 0 2101n {vdd} 2400n {vdd} 2401n 0 2700n 0 2701n {vdd}
+ 3000n {vdd} 3001n 0 3300n 0 3301n {vdd} 3600n {vdd} 3601n 0 3900n 0 3901n {vdd} 4200n {vdd} 4201n 0
+ 4500n 0 4501n {vdd} 4800n {vdd} 4801n 0 5100n 0 5101n {vdd} 5400n {vdd} 5401n 0 5700n 0 5701n {vdd}
+ 6000n {vdd} 6001n 0 6300n 0 6301n {vdd} 6600n {vdd} 6601n 0 6900n 0 6901n {vdd} 7200n {vdd} 7201n 0
+ 7500n 0 7501n {vdd} 7800n {vdd} 7801n 0 8100n 0 8101n {vdd} 8400n {vdd} 8401n 0 8700n 0 8701n {vdd}
+ 9000n {vdd} 9001n 0 9300n 0 9301n {vdd})
Vtrim2 trims2 0 pwl(0n 0 600n 0 601n {vdd} 1200n {vdd} 1201n 0 1800n 0 1801n {vdd} 2400n {vdd}
+ 2401n 0 3000n 0 3001n {vdd} 3600n {vdd} 3601n 0 4200n 0 4201n {vdd} 4800n {vdd} 4801n 0 5400n 0
+ 5401n {vdd} 6000n {vdd} 6001n 0 6600n 0 6601n {vdd} 7200n {vdd} 7201n 0 7800n 0 7801n {vdd}
+ 8400n {vdd} 8401n 0 9000n 0 9001n {vdd})
Vtrim3 trims3 0 pwl(0n 0 1200n 0 1201n {vdd} 2400n {vdd} 2401n 0 3600n 0 3601n {vdd} 4800n {vdd}
+ 4801n 0 6000n 0 6001n {vdd} 7200n {vdd} 7201n 0 8400n 0 8401n {vdd})
Vtrim4 trims4 0 pwl(0n 0 2400n 0 2401n {vdd} 4800n {vdd} 4801n 0 7200n 0 7201n {vdd})
Vtrim5 trims5 0 pwl(0n 0 4800n 0 4801n {vdd})
Rtrim0 trims0 trim0 100
Rtrim1 trims1 trim1 100
Rtrim2 trims2 trim2 100
Rtrim3 trims3 trim3 100
Rtrim4 trims4 trim4 100
Rtrim5 trims5 trim5 100

* AMPLIFIER
* Hold phase with the reset released.
Xbias vdd vss iref vbn vbnc vbp vbpc bias
Xota vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc vss vdd vdd vss vss vdd
+ trim0 trim1 trim2 trim3 trim4 trim5 ota_core

* FOLLOWER FEEDBACK
* Each input follows the opposite output's half of the differential output around vcm, so the
* differential output equals the offset at the OTA input. The inputs take no output common
* mode at DC, because that positive loop has a second operating point with the input pair off.
* The capacitors keep the hold-phase feedback factor near the loop crossover, and the
* resistors settle each code within a few tens of nanoseconds.
bfbp follow_n 0 v = v(vcm) + (v(outp) - v(outn))/2
bfbn follow_p 0 v = v(vcm) + (v(outn) - v(outp))/2
Rfbp follow_n inn 20k
Cfbp outp inn 0.6p
Cinn inn vcm 0.6p
Rfbn follow_p inp 20k
Cfbn outn inp 0.6p
Cinp inp vcm 0.6p
xsar_p outp heldp vdd vss vdd vss sar_load
xsar_n outn heldn vdd vss vdd vss sar_load

* COMMON-MODE HOLD
xhold_out outp outn xota.vctl xota.vref2 vcm cm_hold

* Starting guesses for the operating point, which otherwise falls back to a transient one.
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)=0.9 v(inn)=0.9 v(xota.x1p)=0.75 v(xota.x1n)=0.75
+ v(xota.vctl)=0.65

.save v(outp) v(outn) v(xota.vctl) v(vcm) v(xota.vref2)

.control
set num_threads=1

* OFFSET AT EVERY CODE
tran 1n 9600n
let vod = v(outp) - v(outn)
let offset = vector(64)
let code = 0
while code < 64
  let sample = 150n*(code + 1) - 1n
  meas tran found find vod at=$&sample
  let offset[code] = found
  let code = code + 1
end

* STEPS AND SPAN
let step = offset[1,63] - offset[0,62]
let step_max_mv = 1e3*vecmax(step)
let step_min_mv = 1e3*vecmin(step)
let zero = (offset[31] + offset[32])/2
let span_up = 1e3*(offset[63] - zero)
let span_down = 1e3*(zero - offset[0])
let span_mv = (span_up + span_down - abs(span_up - span_down))/2
let offset0_mv = 1e3*offset[0]
let offset31_mv = 1e3*offset[31]
let offset32_mv = 1e3*offset[32]
let offset63_mv = 1e3*offset[63]
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "span_mv = $&span_mv"
echo "span_up_mv = $&span_up"
echo "span_down_mv = $&span_down"
echo "offset_code0_mv = $&offset0_mv"
echo "offset_code31_mv = $&offset31_mv"
echo "offset_code32_mv = $&offset32_mv"
echo "offset_code63_mv = $&offset63_mv"

* TRANSFER DATA
* The offsets go to a plot of their own, whose scale is the code.
set transient = $curplot
setplot new
let code = vector(64)
let offset_mv = 1e3*{$transient}.offset
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_transfer.txt offset_mv
.endc
.end
