# khaki-band

khaki-band is a programmable audio band-pass channel for SKY130, built as an
always-on acoustic and vibration front end ahead of a microcontroller's SAR
ADC. Two capacitively coupled current conveyor (C4) stages in subthreshold
are cascaded into a fourth-order band-pass. Every time constant has the form
tau = C*UT/(kappa*I), and all bias currents are mirrored from the host's
PTAT reference, so UT cancels and the centre frequency f0 is set by
capacitor ratios, mirror ratios and a static 4-bit code. A pfet source
follower drives the ADC's 4 pF sample capacitor, and a band-energy detector on
stage 2's output raises detect when the band carries a tone, so the host can
sleep until then.

```
                                           ┌──► detector ──► detect
                                           │       ▲    ▲
                                           │       │    └── watch, level0, level1
                                           │       └── vdet, from bias_dac
 in ──► c4_stage1 ──vo1──► c4_stage2 ──vo2─┴► buffer ──► out (to the ADC, 4 pF)
          ▲   ▲              ▲   ▲                ▲  ▲
          └───┴─ bias_mirror ┴───┘ ◄── range      │  └── sample
                   ▲ idac, vref, vref1, vref2     │
 iref ──► bias_dac ┴──────────────────────────────┘ vbuf, vgate
 code0..3 ─┘                                        c4_core = both stages + bias_mirror
```

Range L gives f0 = N x 125 Hz and range H gives f0 = N x 1 kHz, for N = 2 to
15. The filter and its bias have no logic. The code pins gate nfet switches
in the DAC, so idac is N code units in both ranges. Each OTA is split into
an L segment, always biased, and an H segment with seven times its pair's
W/L, which the range pin biases through nfet switches in bias_mirror. Every
input pair so runs near the 10 to 100 nA per W/L window where pfet_01v8's
gm/Id is flattest, and within it except at the end codes at the ends of the
temperature range (up to 11% below and 14% above, listed as density_window
in signoff/pending). In range L each H diode is pulled to vdd and each H
tail is clamped to vss, so the H segments are off.

Two modes are added to the specification's channel, and neither changes it in
its default state (sample high, code 2 to 15). The buffer's current source is
split into 2 trickle units on vbuf and 59 gated units on vgate. While sample is
high the buffer's switches join vgate to vbuf, and while it is low they hold
vgate at vdd, so only the trickle runs and out sits about 200 mV lower. A host
raises sample 20 us before each 2 us acquisition, from a timer output that leads
the ADC trigger, and lowers it when the acquisition ends. The supply current at
4 kS/s is the row sync_current below (sync_current_corners at every corner). Code 0 (every code pin
low) powers the channel down without a logic gate. Each bias branch that does
not pass through the DAC's code switches (the buffer tap, the two vref taps and
the idac offset tap) has four parallel nfets gated by code0 to code3 in series,
and four series pfets gated by the code pins pull vbuf and vgate to vdd only at
code 0. Leaving code 0 is a power-up of the references. Code 1 is unchanged.

A quiet mode lowers the input noise in range L. A high level on quiet switches a
second cell into stage 1, with four times the first cell's capacitors, three
times its forward OTA segment, twice its feedback segment and a load bank on
vo1, so range L keeps its f0 map at a higher supply current (about 2.0 uA at
range L code 8 and tt, against 1.8 uA). The feedback gets less than its share,
so stage 1's tau_L grows by 5/3 and its forward loop keeps its phase margin
against the bank. nfets gated by
quiet join the cell's plates to v1 and vo1, its bias legs and mirror units, and
a pfet gated by range feeds its tails, so the cell stays unbiased in range H.
Tied low, the channel is the default one. The quiet pin must be low in range H,
where it joins the cell's capacitors unbiased and lowers f0 to about two thirds
of its target (the datasheet gives the figures). With quiet low the cell's
capacitors still load in, so the input sees about 40 pF in both modes.

The band-energy detector (ip/detector.sp) watches vo2 while watch is high. A
small pfet pair compares vo2 with a gate that a slow servo holds near vo2's DC
level, and an nfet mirror forms the signed current. A class-AB rectifier, whose
halves idle near 26 pA from a replica, passes each half of it into a 5.9 pF
integrator, where it meets a threshold current of nfet legs that level0 and
level1 switch in. A current-starved inverter with a weak latch on its output
turns the integrator's crossing into the rail-to-rail node that drives detect.
Hysteresis legs of half as much are switched off while detect is high. The servo takes a hundredth of
each half onto 9.1 pF, so it nulls the offsets of the pair, its mirror and
stage 2 with a corner under 25 Hz, below the band of every code. The detector
runs on vdet, a 1.68 nA tap of bias_dac behind the code switches and an nfet
gated by watch. A static hold gate of watch and the code pins holds the
integrator at vss, the servo at vraw (vref's level ahead of its filter) and
detect low while watch is low or at code 0. Tied low, watch leaves the channel
the specification's and the detector draws nothing. The detector is drawn by
layout/detector.tcl, like the other three blocks. The behavioural model has no detector, which is characterised from
transistor runs only.

The four blocks are drawn into one macro, khaki_band, of 860 um by 1052.8 um
(layout/khaki_band.tcl), which a digital flow places as a block from its LEF.
c4_core sits on top, and bias_dac, the buffer and the detector form a row
under it, with the buffer and the detector beside the core's vo2 bus, so vo2
runs on about 200 um of metal 4. in, out and iref leave at the left edge, the
digital pins at the right edge, and vdd and vss cross the macro on metal 5.

A host that waits for a tone sets range, code, quiet and the level, raises
watch, lowers sample, stops the ADC and sleeps. A rising edge of detect wakes
it, and it then pulses sample and converts as in the sample-synchronous mode.
After a change of range or quiet, a change from code 0 or a rising edge of
watch, detect must be ignored for the time of the detect_blanking row.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with
its worst figure, the main curves, the behavioural model and the firmware
procedure of the correction fit.

## Results

<!-- results: generated by scripts/results.tcl from build/signoff/khaki_band/report.json; do not edit by hand -->
Figures from the `signoff run signoff/khaki_band.toml` of 2026-12-25 20:35 UTC on commit
a984169, verdict SIGNOFF PASS. Every figure simulates the drawn khaki_band
macro, extracted flat with the wiring capacitance of its four blocks and of the
wires between them, except where a row names its own source. Rows not met are
listed with their reasons in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 over target, every code of both ranges, untrimmed | at least 0.8, at most 1.2 | 0.82352 |  | ss_cold | 0.82352 | 1.1632 | met |
| f0 of code N+1 over f0 of code N, both ranges | at least 1 | 1.0662 |  | ff_hot | 1.0662 | 1.5198 | met |
| peak gain at f0, input to buffer output, every code of both ranges | at least 34 | 34.963 | dB | ff_hot | 34.963 | 36.225 | met |
| input-referred noise, 500 Hz to 2 kHz, range L code 8, from .noise | at most 30 | 29.682 | uV | ff_hot | 24.19 | 29.682 | met |
| input-referred noise, stretch goal | at most 18 | 29.682 | uV | ff_hot | 24.19 | 29.682 | missed (stretch) |
| THD at 200 mVpp output at f0, range L code 8 | at most -34 | -41.217 | dB | ss_cold | -41.817 | -41.217 | met |
| THD, stretch goal | at most -40 | -41.217 | dB | ss_cold | -41.817 | -41.217 | met (stretch) |
| f0 sigma over mean from mismatch, range L code 2 | at most 0.06 | 0.025298 |  | tt, sigma/mean of 30 samples | 0.025298 | 0.025298 | met |
| f0 sigma over mean from mismatch, range L code 8 | at most 0.06 | 0.02265 |  | tt, sigma/mean of 30 samples | 0.02265 | 0.02265 | met |
| supply current at range H code 15, reference current excluded | at most 3 | 2.949 | uA | tt | 2.949 | 2.949 | met |
| whole channel in transient at range L code 8, tone at f0, with the ADC sampling its output | at least 34 | 36 | dB | tt | 36 | 36 | met |
| whole channel in transient at range L code 8, tone at f0, with the ADC sampling its output | at least 34 | 35.999 | dB | ff_hot | 35.999 | 36.133 | met |
| ADC sample error after a 2 us acquisition of 4 pF, 12-bit LSB of vdd | at most 0.5 | 0.25284 | LSB | ss_cold | 0.013653 | 0.25284 | met |
| phase margin of each forward OTA loop at its stage's feedback network and load (from schematic stages and bias mirror with the drawn bias_dac, buffer and detector, range L codes 2 and 8 and range H codes 2 and 15, and range L codes 2, 8 and 15 with quiet high) | at least 60 | 69.476 | deg | ff_hot | 69.476 | 121.68 | met |
| behavioural model against transistors, f0 at range L code 8 | at most 3 | 0.75298 | % | ff_hot | 0.4354 | 0.75298 | met |
| vref and out within 1 mV of their final values after power-up with every node at 0 V, range L code 2 | at most 100 | 80.382 | ms | ss_cold | 31.96 | 80.382 | met |
| vo2 within 1 mV and every H tail within 0.5 mV of its final value after a change of range either way, code 2. A host can ignore out this long after a range change, and the limit keeps about 1.5 times the slowest corner's time | at most 120 | 109.99 | ms | ss_cold | 1.3892 | 109.99 | met |
| held sample with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, against the same channel with sample tied high, their mean difference removed, range L codes 2 and 8 and range H code 15, LSB of vdd/4096 | at most 0.5 | 0.23759 | LSB | ss_cold | 0.0001147 | 0.23759 | met |
| supply current at range L code 8 with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, reference current excluded | at most 0.5 | 0.32042 | uA | tt | 0.32042 | 0.32042 | met |
| supply current at range L code 8 with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, reference current excluded, at every corner | at most 0.5 | 0.38383 | uA | ff_hot | 0.27679 | 0.38383 | met |
| supply current at range L code 8 with sample pulsed at 4 kS/s, goal | at most 0.3 | 0.32042 | uA | tt | 0.32042 | 0.32042 | missed (stretch) |
| supply current at code 0, reference current excluded | at most 30 | 5.79 | nA | ff_hot | 0.8041 | 5.79 | met |
| vref and out within 1 mV of their final values after a change from code 0 to code 2, range L | at most 100 | 61.379 | ms | ss_cold | 43.185 | 61.379 | met |
| input-referred noise in quiet mode, 500 Hz to 2 kHz, range L code 8, from .noise | at most 18 | 14.932 | uV | ff_hot | 13.512 | 14.932 | met |
| f0 over target in quiet mode, every code of range L, untrimmed | at least 0.8, at most 1.2 | 1.1875 |  | ff_hot | 0.81347 | 1.1875 | met |
| f0 of code N+1 over f0 of code N in quiet mode, range L | at least 1 | 1.0656 |  | ff_hot | 1.0656 | 1.5053 | met |
| peak gain at f0 in quiet mode, input to buffer output, every code of range L | at least 34 | 36.245 | dB | ff_hot | 36.245 | 37.819 | met |
| THD in quiet mode at 200 mVpp output at f0, range L code 8 | at most -34 | -36.573 | dB | ss_cold | -37.544 | -36.573 | met |
| vo2 within 1 mV of its final value after a change of quiet either way, range L code 2 | at most 120 | 73.428 | ms | ss_cold | 29.549 | 73.428 | met |
| f0 sigma over mean from mismatch in quiet mode, range L code 2 | at most 0.06 | 0.04176 |  | tt, sigma/mean of 30 samples | 0.04176 | 0.04176 | met |
| f0 sigma over mean from mismatch in quiet mode, range L code 8 | at most 0.06 | 0.039127 |  | tt, sigma/mean of 30 samples | 0.039127 | 0.039127 | met |
| THD at 200 mVpp output at f0, range L code 8, 1.5 dB inside the specification's limit | at most -35.5 | -41.217 | dB | ss_cold | -41.817 | -41.217 | met |
| THD in quiet mode at 200 mVpp output at f0, range L code 8, 1.5 dB inside the limit | at most -35.5 | -36.573 | dB | ss_cold | -37.544 | -36.573 | met |
| out amplitude at f0 above which detect rises, interpolated between a tone under which the integrator falls and one over which it rises just under the comparator's trip and then raises detect, over the level's nominal (25 and 100 mVpp for levels 0 and 3), at range L codes 2 and 8 and range H code 15, the cases that only the whole chain shows; the detector alone is held at levels 0 and 3 at every corner by detector_threshold | at least 0.7, at most 1.4 | 1.2917 |  | ff_hot | 0.95176 | 1.2917 | met |
| detect high after a tone at twice the level's nominal threshold starts, range L code 8, levels 0 and 3 | at most 20 | 11.908 | ms | ff_hot | 4.1424 | 11.908 | met |
| detect low after that tone stops | at most 50 | 29.205 | ms | ss_cold | 7.314 | 29.205 | met |
| detects in 200 ms of seeded input noise at twice the worst noise figure (59.1 uV rms from 500 Hz to 2 kHz), range L code 8, level 0 | at most 0 | 0 |  | tt | 0 | 0 | met |
| detects in silence with watch high, range L code 8, level 0, over fixed mismatch samples | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met |
| detect low again with no tone after a change of range either way, of quiet either way, from code 0 to code 2, and after watch rises, code 2, level 0 | at most 150 | 104.07 | ms | ss_cold | 0 | 104.07 | met |
| detect low again with no tone after watch rises from its held state, range L code 8, level 0, over fixed mismatch samples | at most 150 | 47.189 | ms | tt sample 8 | 0 | 47.189 | met |
| rising edges of detect with no tone in the 160 ms after watch rises from its held state, range L code 8, level 0, over fixed mismatch samples | at most 1 | 1 |  | tt sample 8 | 0 | 1 | met |
| supply added by raising watch, range L code 8, level 0, sample low, with no tone and with a tone of 25 mVpp at out, from a transient | at most 30 | 16.71 | nA | tt | 14.723 | 16.71 | met |
<!-- results end -->

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | input | signal, AC coupled through stage 1's C1, any DC level from vss to vdd |
| out | output | to the ADC pin, DC about 1.2 V at tt, 200 mVpp full swing |
| code0 to code3 | input | static CMOS levels, N = 2 to 15; N = 0 powers the channel down |
| range | input | low selects L (N x 125 Hz), high selects H (N x 1 kHz) |
| sample | input | CMOS level, high biases the buffer fully and low leaves it at its trickle; tied high, the channel is the specification's |
| quiet | input | CMOS level, used in range L only, where high switches stage 1's quiet cell in. Tied low, the channel is the default one |
| watch | input | CMOS level, high runs the detector. Tied low, the channel is the specification's and the detector draws nothing |
| level0, level1 | input | static CMOS levels that select the detector's threshold, 25, 50, 75 or 100 mVpp at out for level1 level0 = 00, 01, 10 or 11 |
| detect | output | CMOS level, high while the band at out carries a tone above the threshold, and low whenever watch is low or at code 0 |
| iref | input | PTAT reference current sunk by the host, 50 nA at 27 C; the pin sits between 0.8 V and 1.3 V |
| vdd, vss | supply | 1.62 V to 1.98 V, 0 C to 70 C |

The inner nets are idac (the DAC current into the bias mirror), vref (about
0.35 V, for the feedback pairs), vref1 and vref2 (separately filtered
copies for the forward pairs of stage 1 and stage 2, which amplify their
reference like the signal), vbuf (gate of the buffer's trickle units and of its
bias diode), vgate (gate of the buffer's gated units), vdet (gate of the
detector's bias diode, fed by bias_dac's detector tap), vraw (vref's diode
node ahead of its filter, at which the detector's servo is held) and vo2 (stage 2's
output, which the buffer and the detector share).

The ADC must precharge its sample capacitor to vdd before each
acquisition. The follower then discharges it within the 2 us acquisition,
whereas a capacitor left near vss would have to be slewed up by the
follower's 1.55 uA source alone, which takes about 3 us for 4 pF.

## Blocks

| Block | File | Contents |
|---|---|---|
| khaki_band | ip/khaki_band.sp | top level, instances only; drawn by layout/khaki_band.tcl from the four blocks' GDS, with straight wires between their ports on metal 3 and 4, supply straps on metal 5 and every pin at an edge |
| c4_core | ip/c4_core.sp | both stages and the bias mirror, the drawn and extracted core |
| c4_stage1 | ip/c4_stage1.sp | forward and feedback OTA, each in an L and an H segment, H tail clamps, C1 = 10 units, C2 = 1 unit, and the quiet cell with four times the first cell's capacitors, three times its forward and twice its feedback OTA segment, its plate switches, its load bank on vo1 and the supply switch of its tails, gated by range |
| c4_stage2 | ip/c4_stage2.sp | the same with C1 = 9 units, C2 = 1 unit and a MIM load on vo2 |
| bias_mirror | ip/bias_mirror.sp | cascoded nfet input diode and fan-out legs, range switches, quiet legs behind switches gated by quiet, one pfet diode per OTA segment, H and quiet diode pull-ups |
| bias_dac | ip/bias_dac.sp | iref diode, binary pfet legs behind code switches, idac offset, vbuf tap and the buffer's two-unit bias diode, vref, vref1 and vref2 generator, code switches on every fixed tap, pull-ups of vbuf and vgate at code 0, and the detector tap of four pfet units into vdet behind the code switches and an nfet gated by watch; drawn by layout/bias_dac.tcl |
| detector | ip/detector.sp | band-energy detector on vo2, with its eight-unit bias diode on vdet, a pfet pair on an eleven-unit tail of 9.2 nA against the servo's gate, each side two series halves of w = 0.42 l = 2.5, an nfet mirror of two series halves of w = 1 l = 2 a side, the class-AB rectifier and its replica, the 5.9 pF integrator, threshold legs of 0.21 nA units behind level0 and level1 with hysteresis legs of half as much, the current-starved comparator with its latch, the output inverter, the servo with its 9.1 pF capacitor and the hold gate of watch and the code pins; drawn by layout/detector.tcl |
| buffer | ip/buffer.sp | body-tied pfet source follower with a pfet current source of 2 trickle and 59 gated units of w = 1 l = 1, the sample switches of the gated units' gates and 4 pF of decoupling on vbuf; drawn by layout/buffer.tcl |

## Views

| View | File | Made by |
|---|---|---|
| schematic of each block and of the macro | ip/BLOCK.sp, ip/khaki_band.sp | by hand |
| xschem symbol of the macro, pins in the subcircuit's order | ip/khaki_band.sym | by hand |
| layout of each block | build/layout/BLOCK.gds | make layout |
| layout of the macro | build/layout/khaki_band.gds | make layout |
| abstract of the macro (CLASS BLOCK, every pin on its metal, the rest under OBS) | build/layout/khaki_band.lef | make layout |
| extracted netlist of each block and of the macro, with wiring capacitance | build/extracted/BLOCK.spice, build/extracted/khaki_band.spice | make extracted |
| behavioural model, linear Verilog-A with ddt only, and its compiled form | model/khaki_band.va, build/model/khaki_band.osdi | make build/model/khaki_band.osdi |
| datasheet | doc/datasheet.md | make datasheet |

The detector has no model and is characterised from transistor runs only.
tests/views.test netlists a one-instance schematic (tests/cases/views/) with
xschem in batch mode and compares the symbol's pin order with ip/khaki_band.sp,
and reads the kit's technology LEF and the macro's LEF into OpenROAD, places
the macro in a die and checks that every pin reaches the DEF. Each check fails
on its broken case (two pins swapped, a pin left out of a copy of the LEF).

## Use

| Command | What it does |
|---|---|
| `make typ RANGE=L CODE=8` | AC, .noise and a 1 kHz transient of the whole channel at tt with the schematic core, printing f0, peak gain, input noise and THD, with the response in build/typ/response.png. `QUIET=1` runs the same in quiet mode, in range L only |
| `make test` | the unit tests, then `signoff run` on signoff/c4_core.toml, signoff/bias_dac.toml, signoff/buffer.toml, signoff/detector.toml, signoff/khaki_band_macro.toml and signoff/khaki_band.toml side by side, with each log printed whole once all six have ended (this is what CI runs). The macro's configuration runs two simulations at a time, because each .noise run of the flat macro holds about 2.6 GB |
| `make runtimes` | the run time of every testbench run and fault of the last `make test`, at each corner, from the run folders under build/signoff, into doc/runtimes.md |
| `make layout` | draws each block with layout/BLOCK.tcl (which sources the device and via helpers of layout/devices.tcl) into build/layout/BLOCK.gds, places the four into the macro with layout/khaki_band.tcl (build/layout/khaki_band.gds and its LEF, build/layout/khaki_band.lef), runs `signoff run` on each block's configuration and on signoff/khaki_band_macro.toml, and writes doc/BLOCK_layout.png and doc/khaki_band_layout.png |
| `make extracted` | extracts each block and the macro with their wiring capacitance into build/extracted, and prints the capacitance that the macro's wires add to each net between the blocks |
| `make corners` | every row of the specification at every corner (the same sign-off run) |
| `make results` | rewrites the results table above from the last sign-off run |
| `make density` | the current per W/L of every input pair device of both stages at range L and H codes 2 and 15, with ss at 0 C and ff at 70 C, marking figures outside 10 to 100 nA per W/L |
| `make crossings` | the shortest testbench of each block at the crossings of the specification's ranges, with a summary in build/crossings/summary.txt |
| `make rates` | the supply current at range L code 8 and tt against the sample rate, 0.5 to 16 kS/s, with the schematic core, in build/rates/rates.txt |
| `make model CORNER=tt` | compiles model/khaki_band.va, makes the block runs at the corner (tt, ss_cold or ff_hot) through `signoff sim`, and writes the model's .model card, its f0 map of all 28 codes and of the 14 codes of range L in quiet mode, and a correction-fit sweep of each to build/model/CORNER |
| `make fit RANGE=H CODE=4` | sweeps the schematic channel at tt around its peak and fits tau_L, tau_H, f0 over target and the corrected code, with a line clipped = yes and a sentence where the code range cannot reach the target; `SWEEP=file` fits a measured sweep of one frequency (Hz) and magnitude per line, separated by white space or one comma, instead |
| `make datasheet` | writes doc/datasheet.md and its plots from the last whole runs of the configurations, which must be of the tree as it stands, `make model` at the three corners and `make extracted` |

## Sign-off

The project is judged by `signoff`, a tool the project needs on the
machine (at /usr/local/bin/signoff). `signoff run signoff/khaki_band.toml`
simulates every testbench under benches/ that a row uses at the corners of
signoff/khaki_band.limits.toml, which is a copy of the specification's
locked rows, and holds each figure to its limit. Every channel row simulates
the drawn khaki_band macro, extracted flat by Magic with the wiring
capacitance of its four blocks and of the wires between them. The blocks are
also listed there, each extracted from its own layout, for the testbenches
that take the channel apart (the model's block runs and the stability
testbench's opened loops). Each block has its own configuration, which checks the drawn block itself (DRC, LVS, extraction)
and one row on the extracted block alone: the core's peak gain
(signoff/c4_core.toml), each step of idac over the mean step (dac_steps,
signoff/bias_dac.toml), the ADC sample error of the buffer alone
(buffer_settling, signoff/buffer.toml) and the amplitude on vo2 above which the
detector alone raises detect, over its nominal, at levels 0 and 3
(detector_threshold, signoff/detector.toml). The trip testbench of that row
feeds the detector its tap current and vraw from sources, and reads the
threshold by the bracketing method of detthreshold. The channel's
detect_threshold keeps the cases that only the whole chain shows (levels 0 and
3 at range L codes 2 and 8 and range H code 15). The macro's configuration,
signoff/khaki_band_macro.toml, checks the drawn macro (DRC, LVS, extraction
and its LEF) and holds macro_noise, the input-referred noise from 500 Hz to
2 kHz at range L code 8 from .noise on the extracted macro (benches/macro.sp).
Only a last line of `SIGNOFF PASS` means a configuration is signed off.
`SIGNOFF OPEN` means that everything that failed is listed, with its reason,
in signoff/pending.

doc/runtimes.md (`make runtimes`) tables the seconds of every testbench run
and fault of the last whole run at each corner. In the clean-clone `.ci/run`
of a984169 (2026-12-25) the whole CI took 97 minutes on 8 cores, and the
testbench runs and faults of the six configurations summed 29,482 s
(26,196 s of testbench runs and 3,286 s of faults) against a goal of
13,000 s, so two cores need at least 14,741 s for them. The clean-clone run
of 00d52ff had taken 73 minutes and 22,964 s. Both figures stand in
signoff/pending under ci_time.

The model testbench is a command, `tclsh model/generate.tcl`, that signoff
runs once at each corner with that corner's models and netlists. It compiles
model/khaki_band.va into its own run folder, makes the block runs of
bias_dac, c4_core and the whole channel at code 0 afresh, writes the model's
parameters into its own run folder, and simulates the model and the
transistor channel side by side at range L code 8, with quiet low and high. Nothing is shared with
other testbenches or kept between runs. The model has no detector and lacks the pins watch,
level0, level1 and detect, so the channel beside it runs with watch tied low.

Ten faults are planted in copies of the project by the sign-off runs, and
each must make a check fail that passes without it. Those aimed at the
channel's rows patch the schematic and the layout script alike, redraw the
block and then the macro, because the channel's rows simulate the extracted
macro. The drawn-only
faults patch a layout script and leave the schematic untouched.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/short_dac_leg.patch | bias_dac's code-3 leg has seven of its eight unit pairs | dac_steps, signoff/bias_dac.toml |
| tests/faults/short_drawn_leg.patch | bias_dac's code-3 leg is drawn with fifteen of its sixteen units, the schematic untouched | dac_steps, signoff/bias_dac.toml |
| tests/faults/wide_offset_sink.patch | bias_dac's idac offset sink is 10 um wide for 1 um, which also moves the model's f0 | f0_accuracy, signoff/khaki_band.toml |
| tests/faults/open_buffer_tap.patch | bias_dac's buffer tap has no code switches, so at code 0 the tap and the sinks keep running | powerdown_current, signoff/khaki_band.toml |
| tests/faults/gated_on_vbuf.patch | the buffer's gated units take their gates from vbuf, so the whole current source runs whatever sample does | sync_current, signoff/khaki_band.toml |
| tests/faults/open_servo.patch | the servo side of the detector's pair is tied to vraw, the reference level, in the schematic and the drawing, so nothing nulls the offsets of the pair, the mirror and stage 2 | detect_false_mismatch, signoff/khaki_band.toml |
| tests/faults/short_threshold_leg.patch | one unit of the detector's always-on threshold legs is left out of the drawing, the schematic untouched | detector_threshold, signoff/detector.toml |
| tests/faults/quiet_supply_gate.patch | the switch in the quiet tails' supply is gated by quiet instead of range, so quiet mode joins the cell's capacitors with its OTA segments unbiased | f0_quiet (the f0quiet testbench), signoff/khaki_band.toml |
| tests/faults/unjoined_vo2.patch | the macro's wire from vo2's bus to the buffer's input is left out of the drawing, the schematic untouched | macro_noise, signoff/khaki_band_macro.toml |
| tests/faults/stacked_mirror_unit.patch | each bias mirror unit of the drawn core has its lower and upper transistors drawn on top of each other | drc, signoff/c4_core.toml |

With tests/faults/wide_offset_sink.patch applied to a clone of commit
7b79464, `make model CORNER=tt` printed a model f0 at range L code 8 of
809.3 Hz, against 950.8 Hz from the same command on that commit without
it, and the model's f0 at range L code 2 fell from 241.5 Hz to 98.9 Hz.

![c4_core layout](doc/c4_core_layout.png)

![bias_dac layout](doc/bias_dac_layout.png)

![buffer layout](doc/buffer_layout.png)

![detector layout](doc/detector_layout.png)

![khaki_band macro layout](doc/khaki_band_layout.png)

The layout (doc/c4_core_layout.png, written by scripts/layout_png.py) places
stage 1 left of a central column of metal 3 buses and stage 2 with the bias
mirror to its right. Every transistor group is a common-centroid array with
a dummy at each end of each row, and each stage's C1 and C2 units form one
common-centroid array inside a ring of dummy units. Stage 1's array also holds
the quiet cell's C1, C2 and load bank units around the first cell's, so both
cells' ratios match, and the quiet pair, mirror units and tails sit in common
centroid beside their partners.

bias_dac (doc/bias_dac_layout.png) holds its 24 filter capacitors in one
common-centroid array inside a ring of dummies on the left. On the right the
reference diode and the four binary legs share one common-centroid array with
dummies, the fixed taps sit in a row under their code switches, and the nfet
sinks, the vref diode, the pseudo-resistors, the buffer's bias diode and the
code-0 pull-ups follow. The buffer (doc/buffer_layout.png) holds its 61 source
units in one common-centroid array around the follower's row, with the two
trickle units at the centre, and its sample switches and decoupling beside
the buses.

The detector (doc/detector_layout.png, 206 um by 187 um) puts vo2's pin on
metal 3 at its left edge. Its input pair and its nfet mirror are each one row
of two interleaved halves (ABBA) with a dummy at each end. The bias diode on
vdet, the threshold legs, their hysteresis legs and the comparator's sinks
share one common-centroid nfet array with dummies, and the pfet bias diode, the
pair's tail and the rectifier's reference share one on vbp. Each half of the rectifier sits in one row beside the
replica units it copies, the servo's divider units form one row, the
integrator and the servo's MIMs are unit arrays, and the hold gate and the
inverters form a small row.

The macro (doc/khaki_band_layout.png, 860 um by 1052.8 um) reads the four
blocks from their GDS. c4_core sits on top. Under it bias_dac, the buffer
(mirrored, so that its input faces the detector) and the detector form one
row, and vo2 runs straight down on metal 4 from the core's bus to the
detector's pin, with the buffer's input joined from the side. The references
(idac, vref, vref1, vref2) and the buffer's gate lines (vbuf, vgate) cross the
channel between the row and the core on metal 3 tracks, with vgate, which
swings with sample, 2.5 um from the rest. The digital lines, vdet, vraw, out
and iref run on metal 4 in a channel under the row, and vdd and vss cross on
metal 5. Magic writes the LEF in the same run (`lef write -hide`), so
everything but the pins lies under one OBS per layer.

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

Before the corners are closed, `make crossings` runs f0map, f0quiet,
stability, current, noise, thd and settle once at each corner below, one testbench at
a time. Its configuration, crossings/khaki_band.toml, includes
signoff/khaki_band.toml, so it has the same rows, cells and testbenches, and
adds these corners. It is kept out of signoff/ because CI must not run it.
build/crossings/summary.txt collects the row lines that `signoff sim`
printed for each run, and the target fails where a run gives no figures.
Rows held at tt only are printed there too, and are not limits at a
crossing. The results are recorded in doc/design_notes.rst.

| Crossing | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| ff_hot_1v62 | ff | 1.62 V | 70 C | low |
| ss_cold_1v98 | ss | 1.98 V | 0 C | high |
| ss_cold_rc_low | ss | 1.62 V | 0 C | low |
| ff_hot_rc_high | ff | 1.98 V | 70 C | high |

## Tools

ngspice 45, signoff, OpenVAF (for the model, compiled with
`--target_cpu generic`), Magic with the SKY130 PDK under $PDK_ROOT
(sky130A, with libs.tech/combined, libs.tech/magic and the technology LEF of
sky130_fd_sc_hd), xschem and OpenROAD (for the views tests), Tcl 8.6 with tcllib
(its json package) and GNU make. `make typ` and `make datasheet` also need
gnuplot (Debian package gnuplot-nox) for their plots, and `make layout`
needs the klayout module of $PYTHON_EXE for the picture. .ci/run installs make, Tcl, tcllib and
gnuplot-nox from Debian where they are missing, and checks for the rest.
