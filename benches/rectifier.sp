detector rectifier, one branch's mean current over its ideal at 250 Hz, 1 kHz and 15 kHz
.include ../ip/detector.sp

* the design's rectifier beside one with 4/12 diodes, each on its own signed current of 1 nA peak,
* about the lowest level's, and biased as in the detector
.param tone=1k peak=1n
vdd vdd 0 {vdd}
bbias vdd vgn i={0.84n * (temper + 273.15) / 300.15}
xrefna vgn vgn rect 0 detector_nquad
xrefnb vgn vgn rect 0 detector_nquad
xrefnc vgn vgn rect 0 detector_nquad
xrefnd vgn vgn rect 0 detector_nquad
xrefpa 0 0 rect vdd detector_pquad
xrefpb 0 0 rect vdd detector_pquad
xrefpc 0 0 rect vdd detector_pquad
xrefpd 0 0 rect vdd detector_pquad

isigned 0 diff sin(0 {peak} {tone})
xrectifier diff vgn up down vdd 0 detector_rectifier
xupc up_copy up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupl up_load up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdownc down_copy down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdownl down_load down vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vup up_copy 0 0.9
vupl up_load 0 0.9
vdown down_copy 0 0.9
vdownl down_load 0 0.9

iwide 0 wdiff sin(0 {peak} {tone})
xwidep wup 0 wdiff vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwiden wdown vgn wdiff 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwideud wup wup 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwideuc wup_copy wup 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwidedd wdown wdown vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwidedc wdown_copy wdown vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
vwideup wup_copy 0 0.9
vwidedown wdown_copy 0 0.9

.control
set num_threads=1
foreach frequency 250 1k 15k
  alterparam tone = $frequency
  reset
  let period = 1 / $frequency
  let start = 10 * period
  let stop = 30 * period
  let tmax = period / 200
  tran $&tmax $&stop 0 $&tmax
  meas tran up_$frequency avg i(vup) from=$&start to=$&stop
  meas tran down_$frequency avg i(vdown) from=$&start to=$&stop
  meas tran wide_$frequency avg i(vwidedown) from=$&start to=$&stop
  let ideal = 1n / pi
  let up_response = -up_$frequency / ideal
  let response = down_$frequency / ideal
  let wide_response = wide_$frequency / ideal
  echo "$frequency Hz: up branch $&up_response, 4/12 diodes $&wide_response"
  echo "response = $&response"
end
.endc
.end
