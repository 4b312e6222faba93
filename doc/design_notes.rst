Design notes
============

Each entry is a failure met while the channel was designed, with its cause
and the fix that is now in the circuit or testbench.

vref filter resistor built as a chain
-------------------------------------

The first pseudo-resistor for vref was a chain of twenty nfet units in
series. ngspice puts its minimum conductance (1e-12 S) from every inner
node of the chain to ground, so the chain leaked, pulled vref 16 mV low and
measured 1.8 GOhm instead of about 3 GOhm. The resistor is now a single
nfet of w=1 l=20, which has no inner node. Its resistance holds at 2.79 to
2.93 GOhm over the three corners.

Output buffer too slow from 0.2 V below out
-------------------------------------------

With 52 source units (1.3 uA at 27 C) the sample started 0.2 V below out
was still 1.04 LSB short at ss, 1.62 V, 0 C. The body-tied follower's
subthreshold slope there is about 59 mV, so the last part of the settling
runs with a time constant of 4.46 pF x 59 mV / 1.15 uA, about 0.23 us, and
the PTAT bias is 9% lower at 0 C than at 27 C. The source now has 62 units
(1.55 uA at 27 C). The scratch run with 62 units gave -0.22 LSB at that
corner.

Acquisition steps coupled onto vbuf
-----------------------------------

The drain overlap capacitance of 52 source devices couples every
acquisition step onto vbuf, and the bias diode at 25 nA takes microseconds
to restore it. Without decoupling the ss error was -2.27 LSB. vbuf now has
4 pF of MIM to vdd inside the buffer.

Sample switch leakage in the ADC model
--------------------------------------

The testbench ADC's sample switch at l=0.15 leaked about 83 nA at ff and
70 C, which moved out by 3.5 mV. At l=0.18 the leakage is near 1 nA.

THD window one sample too long
------------------------------

The first THD measurement took its Fourier window from the settling time
to the stop time inclusive, one sample more than a whole number of periods.
The fundamental then leaked into every harmonic bin and set a floor near
-61 dB. The window now ends half a step before the stop time.

Signal coupled onto vref through the pair wells
-----------------------------------------------

The first whole-channel run at tt gave -33.2 dB of THD at 200 mVpp, where
stage 2 alone with an ideal reference had given -39.9 dB, and f0 sat 3%
higher than with an ideal reference. Every input pair has its n-well tied
to its tail, so in weak inversion most of the gate capacitance is to a node
that moves with the signal. Stage 2's feedback tail swings about 100 mVpp
with vo2, and together the pairs put 0.55 mVpp of distorted signal on vref
(7.2 pF behind about 2.9 GOhm). Stage 1 amplifies the reference at its
forward input exactly like its input, by about 11, and stage 2 by 9 more, so
the ripple returned about a quarter of the output with its second harmonic.
Stage 1's forward pair now takes vref1, a second copy filtered by its own
pseudo-resistor and 7.2 pF, which no swinging tail touches. THD at tt went
to -40.9 dB and the peak gain rose by about 1 dB. A test with 30 pF more on
the shared vref gave -38.5 dB, which showed the cause but costs more area.

Stage 2 load set for a larger follower gate
-------------------------------------------

Stage 2 was first centred with 0.1 pF on vo2 for the follower's gate, but
the follower's gate is only 6.4 fF. In the channel, f0 came out 7% above
the core's own testbench. The MIM load on vo2 was raised from 0.25 pF to
0.35 pF, which also adds margin against the ADC's kick.

Supply current over 3 uA
------------------------

With the buffer at 62 units the channel drew 3.11 uA at range H code 15,
because stage 1's forward tail was fed from a pfet diode at 1:4, and that
diode alone drew 0.22 uA. The diode is now a single tail unit at 1:16
(nine nfet legs into it), and the channel draws 2.97 uA.

Sample read after the switch opened
-----------------------------------

The settling testbench first read the sample 0.5 us after the sample
switch opened. The reading then held the testbench switch's own charge
injection, a constant 1.6 mV (3.6 LSB) that has nothing to do with the
channel. The sample is now read at the end of the acquisition, as the
switch starts to open. Its time step was also set to 1 ns, which ngspice
takes as the largest step, so one case ran for over ten minutes. At 100 ns
a case takes under a minute.

Departures from the plan
------------------------

Stage 2's capacitor unit is 0.4 pF, not 0.6 pF. At 0.6 pF the core alone
drew 1.97 uA at range H code 15, which with the buffer comes to about
3.4 uA. The input noise rose from 22.6 uV to 24 uV with the smaller unit.

Stage 2's feedback pair is plain, not degenerated. Diode degeneration adds a
second pfet Vsg of about 0.9 V, which does not fit at 1.62 V. A 4:1
multi-tanh doublet gave -42.2 dB, but it runs its pair at a third of the
current density, where the pfet's gm/Id rises at the fast corner, and it
pulled f0 at range H code 15 down by about 12%. With stage 1's reference
kept quiet, the plain pair gives -40.9 dB at tt.

The feedback pairs' nfet loads are 0.6 by 20 um, not 100 um2. At 100 um2
the mirror pole of the small feedback currents fell near 650 Hz at range L
code 8, inside the band, and at these currents their flicker noise is small.

f0 over corners and codes, first attempt
----------------------------------------

The first whole-channel run at every corner (signoff run of commit
3c5cd27) puts f0 over target between 0.784 (ss_cold, range H code 15) and
1.434 (ff_hot, range L code 2), against 0.8 to 1.2. At tt it runs from
1.061 at L2 through 0.984 at L8 to 0.915 at H15. The MIM corners alone
account for a factor of 0.90 at ss_cold and 1.13 at ff_hot. At L8 the
remaining transistor share is -7% at ss_cold and +11% at ff_hot, and it
grows at the ends of the code range, to +16% over L8 at ff_hot L2. Two
causes were seen in the core's own testbenches. The pfet pairs' gm/Id is
flat only between about 10 and 100 nA per square, so no pair density fits
the 60:1 span from L2 to H15, and gm/Id rises at the fast hot corner and at
low density. The stacked nfet legs of the bias mirror divide less than 1/N
at small currents (a stack of eight gives 1.23/8 at tt L8 and 1.38/8 at ff
L2). This is the first recorded attempt. Candidate fixes are bias legs made
of parallel units only, with a second mirror level for the small currents,
and higher pair densities at L2, which cost supply current.

pfet 0.42/20 has no valid model at ss
-------------------------------------

The second revision first built its feedback stacks from 0.42/20 pfet
units. At the ss corner ngspice aborts on that size, because the model bin
that covers it has a negative Pclm ("Pclm is not positive", a fatal
parameter check), so every ss_cold run of the channel failed. 0.42/15 and
every width from 0.5 um at l = 20 are accepted at all three corners. The
feedback units are now 0.5/20.

Feedback stacks lag in range H
------------------------------

With the H segments' feedback pairs built as seven parallel stacks of four
or six units, range H peaked at up to 51 dB and f0 fell from 1.08 of target
at H2 to 0.87 at H15 at tt. A stack of n units is a channel n x 20 um long,
and in weak inversion its transit time (about L^2 / (mu UT)) does not fall
with current, so a stack of 80 um lags by tens of degrees near 10 kHz. The
H segments carry seven times the L current at the same density, so they
reach the window with single 0.5/20 units (two a side in stage 1, one in
stage 2), with their tail units set so the density matches the L segment.
Range H then peaks at 36.4 to 37.1 dB. The L segments keep their stacks of
four and six, whose lag at range L is a term of the f0 budget.

Bias mirror ratio moved with supply
-----------------------------------

The fan-out legs of bias_mirror gave 5.8% (ss_cold), 8.6% (tt) and 11.2%
(ff_hot) more than their unit count at L2, and 2.6% less at L15 than at
L2. nfet_01v8 at 2/12 in weak inversion has an output slope of about 10%
per volt, and each leg's drain sits on a pfet diode near 1.1 V while the
input diode's drain sits at 0.3 V. Lengthening the unit to l = 20 changed
nothing. Every mirror unit is now a 2/12 device under its own 4/1.5
cascode, with both gates on idac, which holds the lower device's drain near
2.8 UT in the input diode and in every leg alike. The leg ratio now lies
within 0.5% to 3.1% of its count over corners and codes, and the f0 spread
over the three corners fell from 1.60 to 1.52 (maximum over minimum).

f0 rising at the low codes
--------------------------

With the mirror fixed, f0 over target still fell with code, by 6% from L2
to L15 at tt, 3% at ss_cold and 12% at ff_hot, most of it between L2 and
L4. The same rise appears when code 8 runs with a quarter of iref, so it
comes from the stages at low current and not from the DAC. Junction areas
and gmin account for under 1%. bias_dac now takes a tenth of a code unit
off idac (one reference unit into a five-unit nfet diode, copied by one
unit from idac), which lowers L2 by 5% and L15 by 0.7%. The spread over
the corners fell to 1.45.

Extracted wiring lowered f0 by 12%
----------------------------------

The first extraction of the drawn core put f0 at 0.834 to 0.855 of target
at tt, against 0.947 to 0.981 on the schematic. Magic found about 1.03 pF
of wiring on stage 1's v1, 0.77 pF on vo1, 0.38 pF on stage 2's v1 and
0.28 pF on vo2, mostly from the long runs between the capacitor arrays and
the pairs. The last alone raised stage 2's output capacitance by a third.
The MIM load on vo2 went from 0.35 pF to 0.13 pF, so the wiring now makes
up most of the load against the ADC's kick, and the capacitor units went
from 21.01 to 20.2 um (stage 1) and from 14.81 to 14.35 um (stage 2).
Because the wiring does not follow the MIM corners, the spread over the
corners fell from 1.45 to 1.40.

THD lost 7 dB on the extracted core
-----------------------------------

The first whole run with the extracted core gave -29.6 to -30.1 dB of THD,
against -36.9 to -39.2 dB on the schematic. Taking parasitics out of the
extracted netlist one net at a time showed the cause: the tail of stage
2's feedback L pair (xstage2_tailbl), which follows half of the 200 mVpp
swing of vo2. Its extracted capacitance was 354 fF, mostly its n-well to
the substrate and metal beside it, and the pair's 0.4 nA tail cannot charge
it evenly from both sides, so its second harmonic reaches the output. With
those capacitors deleted the output's second harmonic fell from 2.96 mV to
1.13 mV. Four changes brought THD to -34.2 to -34.8 dB at the three
corners:

- stage 2's feedback L stacks sit in a well at vdd instead of on their
  tail, so the well's capacitance no longer loads the tail;
- the metal 2 tracks are 1.4 um apart instead of 0.7 um, and the feedback
  tails' L and H groups are drawn as separate blocks, which shortened the
  tail's tracks beside its own bias line pb2bl;
- pb2bl has 1 pF of MIM to vdd, so what still couples into it does not
  move the tail current;
- the MIM load on vo2 went back to 0.35 pF, which on the schematic lowers
  THD by about 1 dB, and the capacitor units were re-centred for it
  (19.32 um and 13.72 um).

Start-up slowed with the extracted core
---------------------------------------

The extracted wiring on vref, vref1 and vref2 made out settle 104 ms after
power-up at ss_cold, against 100 ms. The gate bias of the pseudo-resistors
now carries twice its current (two unit pairs instead of one), which halves
their resistance to about 1.5 GOhm. The filter corner moves from about 7 Hz
to 14 Hz, still far below the band, and out settles in 72 ms at ss_cold
in the whole run that the README's results name.

Departures from the second revision
-----------------------------------

The H tail clamps sit in the stages beside the tails they hold, not in
bias_mirror, so c4_core's stages take the range pin. Each H diode in
bias_mirror also has a pfet pull-up to vdd gated by range, which turns the
H tails off within microseconds after a change to range L instead of tens
of milliseconds. The H segments' feedback pairs are single units, because
the stacks lag at range H (see above). Stage 2's feedback L stacks sit in a
well at vdd, because the extracted tail capacitance of a well on the tail
cost 5 dB of THD. Every bias_mirror unit is a cascoded pair of devices, and
bias_dac takes a tenth of a code unit off idac. Stage 1's forward L tail
has 18 units rather than 16, which took the input noise at ff_hot from
30.6 uV to 29.4 uV on the extracted core for 15 nA at range H code 15.

f0 over corners and codes, second attempt
-----------------------------------------

The second revision splits every OTA into an L and an H segment, so that
the pair densities stay near pfet_01v8's flat gm/Id window at every code,
and makes every bias ratio a count of parallel units. With the cascoded
mirror units, the idac offset and the drawn core, the whole sign-off run that
the README's results name (the circuit of commit 2385e39) puts f0 over target between 0.819 (ss_cold, range L code
15) and 1.173 (ff_hot, range L code 2), against 0.8 to 1.2, so f0_accuracy
is met at every code of both ranges at every corner. The core is the
extracted layout. The map below is f0 over target from that run.

.. list-table::
   :header-rows: 1

   * - Code
     - L tt
     - L ss_cold
     - L ff_hot
     - H tt
     - H ss_cold
     - H ff_hot
   * - 2
     - 0.966
     - 0.826
     - 1.173
     - 0.956
     - 0.831
     - 1.138
   * - 3
     - 0.962
     - 0.834
     - 1.145
     - 0.958
     - 0.841
     - 1.121
   * - 4
     - 0.960
     - 0.838
     - 1.130
     - 0.959
     - 0.846
     - 1.113
   * - 5
     - 0.958
     - 0.840
     - 1.119
     - 0.960
     - 0.849
     - 1.107
   * - 6
     - 0.956
     - 0.840
     - 1.110
     - 0.960
     - 0.849
     - 1.102
   * - 7
     - 0.954
     - 0.840
     - 1.103
     - 0.958
     - 0.850
     - 1.097
   * - 8
     - 0.951
     - 0.838
     - 1.097
     - 0.956
     - 0.848
     - 1.092
   * - 9
     - 0.948
     - 0.836
     - 1.091
     - 0.954
     - 0.846
     - 1.088
   * - 10
     - 0.945
     - 0.834
     - 1.085
     - 0.951
     - 0.844
     - 1.083
   * - 11
     - 0.941
     - 0.831
     - 1.079
     - 0.948
     - 0.841
     - 1.078
   * - 12
     - 0.938
     - 0.829
     - 1.074
     - 0.944
     - 0.838
     - 1.073
   * - 13
     - 0.934
     - 0.826
     - 1.068
     - 0.941
     - 0.834
     - 1.069
   * - 14
     - 0.930
     - 0.822
     - 1.063
     - 0.937
     - 0.830
     - 1.064
   * - 15
     - 0.927
     - 0.819
     - 1.058
     - 0.933
     - 0.827
     - 1.059

Each range was centred from its own worst corners: the capacitor units set
range L, and one unit more in stage 1's H leg (24 against 23 nfet units)
and in stage 2's H tail set range H against it. The spread over the three
corners is 1.43 (maximum over minimum). The MIM corners (-13% and +13.5%
on a unit, less on the fixed wiring) take most of it, and the code drift of
f0 over target (4% from L2 to L15 at tt and 11% at ff_hot) most of the
rest.

Pair current density
--------------------

``make density`` printed the table below for the same circuit (schematic
core, ss models at 0 C and 1.62 V, ff models at 70 C and 1.98 V), in nA per
W/L, with a series stack counted as one device of W/(n L).

::

   stage ota      segment group  gate  parallel series W/L         L2 0C  L15 70C    H2 0C  H15 70C   L2 70C   L15 0C   H2 70C   H15 0C
   1     forward  L       xinpl  vref1       24      1 0.03        10.18   102.17!   10.23   102.59!   13.13    79.42    13.21    79.71
   1     forward  L       xinnl  v1          24      1 0.03        10.23   101.71!   10.18   101.29!   13.22    79.05    13.15    78.76
   1     forward  H       xinph  vref1        4      1 1.155         off      off    11.33   113.54!     off      off    14.64    87.67
   1     forward  H       xinnh  v1           4      1 1.155         off      off    11.27   111.96!     off      off    14.57    86.47
   1     feedback L       xfbpl  out          1      4 0.00625      9.45!   97.25     9.50!   97.56    12.74    75.36    12.82    75.74
   1     feedback L       xfbnl  vref         1      4 0.00625      9.46!   96.72     9.42!   96.55    12.78    74.98    12.72    74.96
   1     feedback H       xfbph  out          2      1 0.025         off      off    10.35   103.68!     off      off    13.75    80.41
   1     feedback H       xfbnh  vref         2      1 0.025         off      off    10.30   102.70!     off      off    13.67    79.82
   2     forward  L       xinpl  vref2        2      1 0.061        8.87!   89.04     8.93!   89.55    11.44    69.16    11.52    69.51
   2     forward  L       xinnl  v1           2      1 0.061        8.98!   89.24     8.93!   88.73    11.62    69.25    11.54    68.90
   2     forward  H       xinph  vref2        2      1 0.3875        off      off    10.90   109.23!     off      off    14.10    84.49
   2     forward  H       xinnh  v1           2      1 0.3875        off      off    10.91   108.21!     off      off    14.13    83.71
   2     feedback L       xfbpl  out          1      6 0.004167    10.33    99.34    10.38    99.70    15.29    75.87    15.35    76.33
   2     feedback L       xfbnl  vref         1      6 0.004167    10.36    98.92    10.32    98.74    15.35    75.57    15.28    75.59
   2     feedback H       xfbph  out          1      1 0.025         off      off     9.72!   97.54      off      off    12.91    75.65
   2     feedback H       xfbnh  vref         1      1 0.025         off      off     9.69!   96.69      off      off    12.87    75.13

Twenty figures fall outside 10 to 100 nA per W/L by up to 11% at the low
end and 14% at the high end. The idac offset makes the code span 14.9/1.9 =
7.84, and the PTAT reference moves the densities by a further 1.256 from
0 C to 70 C, so a pair already needs 9.85 of the window's 10:1 before the
mirror and width terms. The pairs were left where f0_accuracy is met with
margin at both ends, and the row stays on signoff/pending as
density_window.

Crossings
---------

``make crossings`` ran f0map, stability, current, noise, thd and settle once
at each crossing of the specification's ranges, with the extracted core, on
the circuit of the README's results (23 minutes, one testbench at a time).
Every row that holds at these corners was met. The worst figure of each
row:

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 70 C, 1.62 V
     - ss, 0 C, 1.98 V
     - ss, 0 C, 1.62 V, R and C low
     - ff, 70 C, 1.98 V, R and C high
   * - f0 over target
     - 1.038 to 1.134
     - 0.841 to 0.870
     - 0.998 to 1.033
     - 0.866 to 0.956
   * - f0 step
     - 1.066
     - 1.066
     - 1.067
     - 1.066
   * - peak gain
     - 35.79 dB
     - 35.70 dB
     - 36.11 dB
     - 35.45 dB
   * - phase margin
     - 81.6 deg
     - 83.8 deg
     - 76.2 deg
     - 88.6 deg
   * - input noise
     - 29.27 uV
     - 23.95 uV
     - 26.46 uV
     - 26.42 uV
   * - THD
     - -35.21 dB
     - -35.59 dB
     - -34.45 dB
     - -36.39 dB
   * - ADC sample error
     - 0.066 LSB
     - 0.095 LSB
     - 0.091 LSB
     - 0.085 LSB
   * - supply current
     - 3.36 uA
     - 2.71 uA
     - 2.57 uA
     - 3.48 uA

The supply current is specified at the typical corner only. At 70 C the
PTAT reference is 14% above its 27 C value and every bias follows it, so
the two hot crossings draw more than 3 uA, as ff_hot does. The narrowest
margin is THD at ss with low passives (-34.45 dB, 0.45 dB inside its
limit).
In that run the crossings script also counted the two hot current runs as
broken, because signoff sim exits non-zero when a row is missed; the
script now takes a run as broken only when it prints no row.

Model sections fitted one stage at a time
-----------------------------------------

The model's first sections were fitted to each stage's own response in the
block run of c4_core at code 8 (vo1 over in, and vo2 over vo1). Stage 1's
response was no second-order band-pass there. Its gain peaked at 7.7 near
750 Hz, fell to 6.0 at 1.2 kHz and rose again to 6.6 at 2.5 kHz, and the
best section missed it by up to 25%. Stage 2's C1 loads vo1, and its
far end is stage 2's inverting input, which moves most near f0, so the load
on stage 1 changes through the band. Both sections are now fitted together
to vo2 over in as a quartic with one zero, which is then split into two C4
sections. The fit misses the extracted core by at most 0.47% at range L and
1.11% at range H over a third to three times the target (tt).

Model 1.2% below the channel
----------------------------

With the sections fitted together, the model gave 940.1 Hz at range L code
8 and tt, and the transistor channel 951.1 Hz. The block run of c4_core held
vref, vref1 and vref2 at ideal sources. In the channel each reference is
7.3 pF behind a pseudo-resistor of 1.47 GOhm, and at f0 vref carries 0.69 V
and vref2 0.10 V for each volt at in, through the feedback pairs' gate and
well capacitance. The block run of bias_dac now measures each reference's
resistance (at 1 Hz) and capacitance (at 1 kHz), and the block run of c4_core
drives its references through them. The model testbench then gave errors of
0.031%, 0.032% and 0.027% at tt, ss_cold and ff_hot.

OpenVAF crash on a case statement
---------------------------------

OpenVAF 23.5 stops with an internal error ("entered unreachable code" in its
small-signal network) when a case statement selects on an integer that is
computed from pin voltages, as the model's code decoding first did. The
same selection written as an if chain compiles, so the model uses one.

Correction fit biased by the upper skirt
----------------------------------------

The first ``make fit`` swept from target/4 to 4 x target. The channel's
upper skirt falls at about 25 dB per decade against 40 for the lower one
(stage 1's feedthrough), which the symmetric three-term form cannot follow,
and the fitted f0 came out 20% above the peak at range H code 4 and range L
code 8 (schematic, tt). The fit now sweeps from peak/1.1 to 1.1 x peak
after a coarse search for the peak, and f0 sits 0.2% above the peak at both
codes. A span of 1.2 gives 0.8%.

Model figures split by ngspice notes
------------------------------------

The first model testbench stopped on a line that read
"capacitance 7.30Note: Starting dynamic gmin stepping". ngspice writes its
notes to stderr, and with both streams sent to one file a note landed inside
a figure line. Each block run now writes stdout and stderr to files of their
own, and both are searched for errors.

f0map testbench blind below a third of the target
-------------------------------------------------

The first whole run with the wide offset sink planted (tests/faults/
wide_offset_sink.patch) did not count as a catch. At ss_cold code 2's f0
fell below a third of its target, outside the f0map sweep, so the measure
failed and ngspice stopped the run instead of printing the figure. The
f0map testbench and the model's block runs now sweep from a tenth to ten
times the target at 200 points per decade. In a ``signoff sim`` of f0map
at tt the figures moved by at most 0.02% (f0 over target 0.92684 to 0.96657
against 0.92665 to 0.96646). The same testbench at ss_cold on a copy with
the fault planted gives f0 over target from 0.229 to 0.752, so f0_accuracy
fails.

Gated buffer bias from a diode of its own
-----------------------------------------

The first cut of the sample-synchronous buffer gave the 59 gated units a pfet
diode of their own, fed by a sink that sample switches, so that vbuf kept only
the trickle. Without decoupling on the gated gates the ADC sample error at
ss_cold range L code 2 rose from 0.20 LSB to 1.38 LSB (precharge 0.2 V below
out), because the acquisition step couples through the units' drain overlap.
With 4 pF on the gated gates the error came back to 0.26 LSB, but the 25 nA
diode then needs about 180 us to slew those gates from vdd to their bias after
each rising edge, and a faster diode would add its current to the supply at
range H code 15. The gated gates now join vbuf, its diode and its 4 pF through
an nfet gated by sample, and a pfet gated by sample holds them at vdd while it
is low. With sample high the buffer is exactly the previous one. A switch in
the units' source or drain was not used, because a pin turns an nfet on when
high and a pfet on when low, and such a switch would need an inverter.

Lead of sample on the acquisition
---------------------------------

At each rising edge of sample the gated gates' 0.6 pF lifts vbuf by about
0.1 V, and the 25 nA diode must remove 0.58 pC before the gated current is back.
The sync testbench (scratch runs of benches/sync.sp with the extracted core)
gave these worst held-sample errors, mean difference removed, and the
syncsupply testbench the supply current at tt:

.. list-table::
   :header-rows: 1

   * - t_lead
     - worst error, ss_cold range H code 15
     - offset there
     - supply at tt, range L code 8, 4 kS/s
   * - 40 us
     - 0.506 LSB
     - -22.5 LSB
     - 0.353 uA
   * - 50 us
     - 0.193 LSB
     - -10.3 LSB
     - 0.413 uA
   * - 60 us
     - 0.083 LSB
     - -4.7 LSB
     - 0.475 uA

At 40 us the gated current at ss_cold is still about 14% low when the
acquisition starts, so the follower tracks the 15 kHz tone with a longer time
constant and the error depends on the signal's slope. Every other case at 40 us
stayed under 0.2 LSB. t_lead is 50 us, which keeps both rows with margin.

Wake testbench stopped at the code step
---------------------------------------

The first wake testbench stopped the transient at 1 ms, changed the code
source with alter and resumed. ngspice then failed to converge, because the
step fell between two time points. The fixture's code sources are now
piecewise linear, holding code_before until code_change and code after it, so
the step is a breakpoint with a 10 ns edge. By default code_before follows
code and nothing changes for the other testbenches.

Sync testbench run time
-----------------------

The first sync testbench compared fourteen acquisitions after eight periods at
reltol 1e-5 with 5 ns control edges, and range L code 2 alone took about 7
minutes of CPU. Residuals with reltol 1e-4 and 20 ns edges agreed with the
finer run within 0.002 LSB at range L code 8 (tt), and the drift after the
second period stayed under 0.07 LSB, so the testbench now compares four
acquisitions after two periods. It still takes about 9 minutes a corner.

Testbenches that build the channel from its blocks
--------------------------------------------------

The first whole run after the buffer and bias_dac gained their new pins stopped
in c4_core's own testbench ("Too few parameters for subcircuit type buffer").
benches/core.sp and benches/stability.sp instantiate buffer and bias_dac
directly rather than through khaki_band, and they still had the old pin lists.
Both now connect vgate and sample, with sample tied high, and the whole run of
commit 61f669b passed with them (core peak gain 37.03 dB at tt, phase margin
82.8 degrees at tt in a `signoff sim`).

Quiet cell bias switched by range at the diode
----------------------------------------------

The quiet cell's forward bias legs were first switched by an nfet gated by
quiet in series with a pfet gated by range, the pfet's source on the quiet
diode. At tt the pfet carried the legs only up to range L code 8, because its
well sat at vdd (body effect), and with the well on its source it still
starved the legs at ss, 0 C and 1.62 V: the diode there sits near 0.76 V,
while the pfet's threshold reads 1.05 V (operating point of a scratch run).
The quiet map at ss_cold then rose from 0.93 of target at L2 to only 0.52 at
L15 (schematic core). A clamp on the quiet tails gated by range, the next
attempt, pulled the tails to vss in range H, which forward-biased the quiet
pairs' drains into their wells and took range H's peak gain at ff_hot to
28 dB. The quiet legs are now switched by quiet alone, and range reaches the
quiet cell through one pfet in the quiet tails' supply (source on vdd, gate
on range), which has the whole supply as gate drive. The quiet map then
follows the default map within 2% at ss_cold and ff_hot (schematic core),
and range H is unchanged.

Quiet noise held up by the tail noise on vref1
----------------------------------------------

The first quiet cell (three times the first cell's capacitors and OTA
segments, a 16-unit load bank) lowered the input noise at range L code 8 only
from 25.4 uV to 21.9 uV (tt, schematic core, .noise with each device's share
printed). Bias noise of the quiet tail (its legs, its diode and bias_mirror's
input diode) took a third of the total, against almost nothing with quiet low.
A tail's noise voltage reaches both inputs of its pair through the gate to well
capacitance, and the two cancel only while v1 and vref1 carry similar
capacitance. In quiet mode v1 carries four times its default capacitance and
vref1 kept its 7.2 pF.

The first attempts treated the bias instead. Scratch runs of single changes
(tt, schematic core) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Input noise, quiet, L8
   * - first cell
     - 21.9 uV
   * - 27 legs into a three-unit quiet diode
     - 18.7 uV
   * - 20 pF on each forward tail bias (pb1fl, pb1fq)
     - 18.0 uV
   * - 20 pF on idac
     - 20.8 uV
   * - 24 more forward mirror units a side, for their flicker noise
     - 20.9 uV
   * - all four
     - 17.0 uV

With the 27 legs, the mirror units, 5.5 pF on pb1fl and 11 pF on pb1fq and
idac, the extracted core still gave 18.2, 19.9 and 22.6 uV at ss_cold, tt and
ff_hot (signoff sim of the noise testbench). At ff_hot the idac-gated nfets
of bias_mirror still took 24% of the noise power. A scratch run of that
extracted netlist with 15 pF more on vref1 gave 16.5 uV in quiet mode, and
28.1 uV against 28.4 uV with quiet low, and without the bias decoupling the
figures were the same within 0.2 uV. vref1 now has twelve 30 um MIM units
(22 pF) in bias_dac, and the decoupling was removed from bias_mirror. The
extracted core gives 14.5, 15.3 and 16.7 uV in quiet mode and 23.5, 25.5 and
28.6 uV with quiet low at ss_cold, tt and ff_hot (signoff sim of the noise
testbench on commit e23934c), and start-up at ss_cold
takes 75.6 ms against 72.2 ms before. vref1 later went to 29 pF (sixteen units), for 0.4 uV
more margin on the noise row with quiet low after the stage 2 change below.
The cost is in the settling of anything that follows vref1: in the whole run
that the README's results name, start-up takes 79.6 ms at ss_cold, and after a
change from range L to H stage 1's forward H tail, which follows vref1 through
its pair, takes 108.0 ms to come within 0.5 mV at ss_cold (vo2 itself 30.4 ms),
against 43.7 ms for the whole range_switch row before. Both rows are met, the
range switch with 12 ms to spare. The load bank was raised to 31 units to
centre the quiet map, which lies 0.818 to 1.180 of target over the three
corners, against 0.815 to 1.164 with quiet low.

Quiet switch slowed by the plate held at vdd
--------------------------------------------

With the quiet cell's v1 plate held at vdd while quiet was low, vo2 took
129.5 ms at ss_cold (range L code 2) to come within 1 mV after quiet rose,
against 120 ms (signoff sim of the quietswitch testbench on the extracted
core). Joining the 24 pF bank at 1.8 V to v1 moved about 35 pC onto v1, which
only the feedback OTA can remove, and at code 2 and 0 C its whole tail is
under 0.5 nA. The v1 plate is now pulled towards vss by its long pfet, which
leaves it 0.63 to 0.70 V above vss at ff_hot and ss_cold (operating point),
still above the clamped quiet tail, so the quiet pair stays off. The vo1 plate
stays at vdd, because the forward OTA removes its charge in a few
milliseconds. The worst figure fell to 71.9 ms at ss_cold (62.4 ms at tt,
50.8 ms at ff_hot).

THD margin from stage 2's feedback L pair
-----------------------------------------

THD at range L code 8 kept 0.45 dB at ss, 0 C, 1.62 V with low passives
(-34.45 dB) and 1.13 dB at ff_hot (-35.13 dB). At that crossing, copies of
the thd run of the extracted core gave a second harmonic at out of -36.24 dB
and a third of -39.29 dB. Changing one thing at a time, and reading the second
harmonic as a phasor against the fundamental, showed two terms of similar
size, both in stage 2's feedback L OTA:

- its tail: deleting the tail's 51 fF of wiring gave -38.78 dB (its 12 fF to
  pb2bl alone, -37.28 dB);
- its nfet mirror: an ideal current-controlled source in its place gave
  -42.26 dB, while an ideal forward mirror gave -35.59 dB. At 200 mVpp on vo2
  the mirror diode's current runs from 59 pA to 319 pA around a mean of
  171 pA, and its pole (two 0.6/20 gates and 48 fF of wiring on mirb) moves
  with it.

Scratch runs at that crossing, with the devices added to the old extracted
netlist but without wiring of their own (second and third harmonic, dB):

.. list-table::
   :header-rows: 1

   * - Change
     - HD2
     - HD3
   * - none
     - -36.24
     - -39.29
   * - one stack a side dumped to vss, tail doubled by a second leg
     - -38.77
     - -41.14
   * - two dumped stacks a side, tail tripled
     - -36.31
     - -42.74
   * - 40 fF from vo2 to the tail, no dumped stack
     - -38.54
     - -39.73
   * - mirror 0.6/10
     - -37.63
     - -39.80
   * - mirror 0.42/8
     - -38.13
     - -40.02
   * - one dumped stack a side and mirror 0.42/8
     - -43.66
     - -41.89

A second dumped stack moved the second harmonic past its least value, so one
is kept. Each side of the pair now has a second stack whose drain goes to vss,
and the tail takes two legs of bias_mirror, so every stack keeps its current
and density and v1 sees the same transconductance. The mirror is 0.42/5. The
dumped stacks' gates and tracks added about 93 fF of wiring to vo2, which took
f0 down by 2.6% at the crossing, so the MIM load on vo2 went from 13.84 um to
11.7 um (0.35 to 0.28 pF), which restored it. With 0.42/8 the crossing gave
-39.90 dB, and 0.42/5 gave -40.84 dB.

THD in ``signoff sim`` runs of the extracted core, before (the crossings
entry above, and runs of commit 044265d at the three corners) and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - before
     - after
   * - tt
     - -35.48
     - -41.73
   * - ss_cold
     - -35.66
     - -41.16
   * - ff_hot
     - -35.13
     - -41.56
   * - ff, 70 C, 1.62 V
     - -35.21
     - -41.59
   * - ss, 0 C, 1.98 V
     - -35.59
     - -41.21
   * - ss, 0 C, 1.62 V, R and C low
     - -34.45
     - -40.84
   * - ff, 70 C, 1.98 V, R and C high
     - -36.39
     - -42.25

The other rows in ``signoff sim`` runs after the change: f0 over target 0.931
to 0.965 at tt, 0.825 to 0.855 at ss_cold and 1.060 to 1.164 at ff_hot
(before 0.819 to 1.173), f0 step at least 1.066, peak gain at least 35.13 dB
(ff_hot), supply at range H code 15 and tt 2.946 uA (2.945 before; the second
leg and the doubled tail add about 1.5 nA), input noise at ff_hot 29.33 uV
(29.26 before), phase margin at least 82.6 degrees, ADC sample error at
ss_cold 0.210 LSB, f0 sigma over mean from mismatch 0.024 (L2) and 0.017
(L8) at tt, and the core's own peak gain 36.44 dB in
``signoff run signoff/c4_core.toml`` (DRC, LVS and extraction passed). The
drawn core grew from 474 by 552 um to 484 by 603 um.

THD with the quiet cell in place
--------------------------------

With the quiet cell drawn and the stage 2 change above merged, the thd
testbench gives these figures in dB (signoff sim of the extracted core at the
four crossings of crossings/khaki_band.toml, on commit 15e8c80):

.. list-table::
   :header-rows: 1

   * - Crossing
     - quiet low
     - quiet high
   * - ff, 70 C, 1.62 V
     - -41.61
     - -38.16
   * - ss, 0 C, 1.98 V
     - -41.41
     - -37.09
   * - ss, 0 C, 1.62 V, R and C low
     - -41.01
     - -36.53
   * - ff, 70 C, 1.98 V, R and C high
     - -42.32
     - -38.54

The three sign-off corners are in the README's results table (rows thd,
thd_margin, thd_quiet and thd_quiet_margin). Quiet mode keeps about 3 to 4 dB
more distortion than the default mode, and its second harmonic was not traced
further. Only the thd testbench was rerun at the crossings, not the rest of
``make crossings``.

Buffer gate charge cut from width
---------------------------------

The 59 gated units of w = 4 l = 1 lifted vbuf from 0.72 V to 0.81 V at each
rising edge of sample at ss_cold, 2.5 nUT, so the 25 nA diode's current
collapsed and sample had to lead the acquisition by 50 us. The units are now w = 1 l = 1 at the
same 25 nA each, a quarter of the gate and overlap. Length stays at 1 um,
because a copy at out's drain voltage loses current to DIBL at shorter
lengths. The bias diode is two units at 50 nA. One unit at 25 nA would keep
the tap current, but 1 um2 of diode gives about 18% sigma on the whole buffer
current. The buffer keeps 61 units (2 trickle, 59 gated), so its current with
sample high and the supply at range L code 15 are unchanged.

Copy-to-diode ratio per unit at out's level (operating point, schematic
buffer with two diode units at 50 nA, vo2 at 0.35 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Source-drain voltage of the copies
     - Copy over diode
   * - tt
     - 0.614 V
     - 0.993
   * - ss_cold
     - 0.351 V
     - 0.981
   * - ff_hot
     - 0.913 V
     - 1.005

The lift and its return were read from a testbench of bias_dac and the buffer
alone at ss_cold, with vo2 held at 0.35 V and a second copy with sample tied
high, at 4 kS/s (schematic blocks). The return is vbuf's distance from the
tied copy's at the end of the acquisition.

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Lift
     - vbuf error, lead 12 us
     - lead 16 us
     - lead 20 us
     - lead 30 us
   * - 4 pF
     - 27 mV
     -
     -
     - 0.70 mV
     - 0.13 mV
   * - 2 pF
     - 50 mV
     -
     - 0.25 mV
     - 0.09 mV
     -
   * - 1 pF
     - 97 mV
     - 0.16 mV
     - 0.06 mV
     - 0.02 mV
     -

A smaller capacitor returns faster even though its lift is larger. While the
lift exceeds nUT the diode is nearly off and the sinks remove the charge at
their whole current, so the return takes about Q / I plus a few small-signal
time constants C nUT / I, and both fall with C. The sync testbench
(scratch runs at ss_cold, extracted core, schematic bias_dac and buffer)
gave the worst held-sample error with the mean difference removed, and the
syncsupply testbench the supply at tt:

.. list-table::
   :header-rows: 1

   * - Decoupling and lead
     - Worst error (range H code 15)
     - Offsets at L2, L8, H15
     - Supply at tt, 4 kS/s
   * - 4 pF, 20 us
     - 0.134 LSB
     - -0.08, -0.39, -1.99 LSB
     - 0.331 uA
   * - 4 pF, 25 us
     - 0.083 LSB
     - 1.03, 0.60, -1.05 LSB
     - 0.362 uA
   * - 4 pF, 30 us
     - 0.043 LSB
     - 1.46, 0.97, -0.69 LSB
     - 0.394 uA
   * - 1 pF, 12 us
     - 0.069 LSB
     - 1.55, 1.29, -0.19 LSB
     - 0.281 uA
   * - 1 pF, 15 us
     - 0.081 LSB
     - 1.77, 1.44, -0.10 LSB
     - 0.299 uA

The capacitor also holds vbuf against the acquisition step, which couples
from out through the units' drain overlap and, once drawn, through about 9 fF
of wiring between out and the gated gates. The follower testbench (the buffer
alone, precharge 0.2 V below out, ss_cold) gave:

.. list-table::
   :header-rows: 1

   * - Decoupling
     - Schematic
     - Extracted
   * - 1 pF
     - 0.387 LSB
     - 0.695 LSB
   * - 2 pF
     - 0.281 LSB
     - 0.427 LSB
   * - 3 pF
     - 0.243 LSB
     - 0.334 LSB
   * - 4 pF
     - 0.228 LSB
     - 0.291 LSB

1 pF met the 0.3 uA goal at a 12 us lead but fails buffer_settling, and 2 pF
keeps 15% of that row's margin. The buffer keeps 4 pF, near Q / nUT, with
t_lead = 20 us. The goal is missed by about 10% (sync_current_goal in
signoff/pending). A layout that kept the gated gates' wiring away from out
might let a smaller capacitor through. That was not tried.

Minimum-length switches in the drawn buffer
-------------------------------------------

The first drawing of the buffer failed DRC at its two sample switches
(l = 0.15): the metal 1 pads of their drain and source vias stood 0.08 um
apart. layout/buffer.tcl moves those two pins 0.06 um outwards on the
contacts' metal 1 for these devices only, and the mos procedure of
layout/devices.tcl is unchanged.

Faults on blocks that the channel simulates extracted
-----------------------------------------------------

Once signoff/khaki_band.toml gave bias_dac and the buffer their layouts,
every channel testbench simulated their extractions, and the four faults that
patched only ip/bias_dac.sp or ip/buffer.sp (short_dac_leg, wide_offset_sink,
open_buffer_tap, gated_on_vbuf) would no longer have reached the simulated
netlist. Each patch now changes the block's layout script the same way, and
its fault entry redraws the block (build = "make -B build/layout/BLOCK.gds").
All five faults of the channel were caught in the whole run of b18d7a2.

Model runs beside a whole run
-----------------------------

`make model` called `signoff sim` without a run folder, so it wrote into
build/signoff/khaki_band, the folder that a whole `signoff run` of the same
configuration empties and fills. Each corner's model run now has its own
folder (--out build/model/CORNER/run). Three model runs started at low
priority beside the whole run of b18d7a2 then still stopped at the model
testbench's 20-minute limit, because the whole run held every core. They
passed when run again after it, and the whole run's own model testbench was
not affected (f0_error_pct 0.02 at tt).


Detector rectifier idling ten times too high
--------------------------------------------

The class-AB rectifier's halves take their gate biases from a reference pair
carrying 0.84 nA. With a reference of w = 8 l = 1 devices against halves of
w = 0.42 l = 1, each half was meant to idle at 44 pA. It idled near 0.5 nA,
because narrow devices carry several times more current per width than wide
ones. The rectified output in silence was then 1.2 nA, above the lowest
threshold, and the integrator ran up with no tone. The reference is now built
of units of the halves' own geometry (w = 1 l = 2, 32 of them on each side),
and the output in silence is 97 pA at tt (operating point of the detector
alone).

Servo copies at the leakage floor
---------------------------------

The servo first took long copies (w = 0.42, five times l = 20) straight off
the rectifying diodes. Their ratio to the diodes was 1/18 for the nfet and
1/47 for the pfet instead of 1/100, because the diodes' short channels have a
higher threshold, and their gates put several hundred fF on nodes meant to
carry about 10 fF. A first cure through a wide intermediate diode put that
diode at a few pA, where the simulator's junction conductance (1e-12 S on
every junction) set the ratio, so the up half was copied at 1/6. Each half
is now copied once at full size and divided by ten parallel units into ten
series units of w = 0.42 l = 4, which is 1/100 whatever the threshold and
keeps the intermediate node at the half's own current.

Detect rising twice
-------------------

In the channel, detect rose twice within 0.1 ms at range L code 2. The first
stage of the comparator is current-starved, so its output crosses the output
inverter's threshold slowly, and the inverter's own edge kicked it back
through the gate-drain capacitance. A weak latch now holds that node, 0.21 nA
each way against the stage's 0.42 nA, and reverses as detect switches. Its
hysteresis replaces the feedback pair of the first Schmitt trigger, which
had put its rising trip at 1.47 V at tt and 1.73 V at ff_hot (against 1.98 V
of supply). The stage trips at 1.23, 0.96 and 1.54 V at tt, ss_cold and
ff_hot, and falls back at 0.35, 0.39 and 0.30 V (integrator forced by a slow
ramp, detector alone).

Integrator too small at range L code 2
--------------------------------------

With 1 pF the integrator took the rectified tone at range L code 2 in steps
of several hundred mV each half period, so level 3 detected within 0.6 ms of
watch rising at 1.4 times its threshold. The integrator is 5.9 pF. The latency
at twice the lowest threshold stays under 10 ms at every corner and the
release under 25 ms (detlatency, L8).

Threshold testbench
-------------------

The plan's testbench ramps the tone slowly through each threshold. The
integrator needs C V_trip / (I - I_th) to trip, so a ramp reads high by the
square root of twice C V_trip / I_th times the ramp rate. C V_trip / I_th is
about 12 ms at the lowest level at tt, so a ramp from 0.6 to 1.4 times the
threshold over 200 ms reads about 30% high. A ramp slow enough for 5% runs
for seconds, and the channel with three extracted blocks takes about 30 ms of
computer time per time step. Extrapolating the delay of detect at two
amplitudes to an infinite delay was tried next. At range L code 2 the ripple
of the integrator at f0 makes the delay jump by a half period, and the
thresholds came out between 0.24 and 2.2 times the nominal. The testbench
now fits a line to the integrator read once a period at the same phase, for
two tones from an empty integrator, and takes the amplitude at which the
slope is zero. The readings stop when detect rises. The tones sit at 1.05
and 1.15 times the nominal in range L, so that at range L code 2 level 3 the
integrator is read at least twice before detect rises, and at 1.1 and 1.25 in
range H, where 1.3 and 1.6 read range H code 15 level 3 at 0.66 of the nominal
at tt, because the pair's tanh bends the slope at those amplitudes. The
clean-clone CI run of ec38420 gave 0.742 to 0.939 of the nominal over every
level, range and corner.

The level legs were sized from a ramp of the detector alone, which reads high
at the ramp rate used, so every threshold sits under its nominal.
The row's limits of 0.7 to 1.4 hold, and the nominal values stay as written.

Testbench string comparisons
----------------------------

The first blanking testbench chose its pin change with `if $change = range`.
ngspice compares such words as vectors, so no branch was taken and all four
runs were of a steady channel. The changes are numbered now.

Detector rectifier branch response
----------------------------------

One branch of the rectifier was driven with a signed current of 1 nA peak,
about the lowest level's, from an ideal source, and its copy's mean current
was read against the ideal 1 nA / pi (rectifier testbench, schematic, each
corner run on its own). Beside it, the same halves with 4/12 diodes and
copies were run the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone
     - Down branch
     - Up branch
     - 4/12 diodes, down
   * - tt
     - 250 Hz, 1 kHz, 15 kHz
     - 1.0364, 1.0364, 1.0346
     - 1.1794, 1.1794, 1.1777
     - 1.0230, 1.0234, 1.0219
   * - ss_cold
     - 250 Hz, 1 kHz, 15 kHz
     - 1.0175, 1.0175, 1.0151
     - 1.1754, 1.1754, 1.1729
     - 1.0098, 1.0007, 0.8140
   * - ff_hot
     - 250 Hz, 1 kHz, 15 kHz
     - 1.0615, 1.0614, 1.0600
     - 1.1950, 1.1949, 1.1936
     - 1.0345, 1.0348, 1.0335

The signed current meets a node that the two halves hold within a few nUT, so
a diode's capacitance mostly filters its half's copy without losing the mean.
At ss_cold the 4/12 diodes still lose 19% at 15 kHz, where the near-minimum
diodes lose 0.2%, so the diodes stay near minimum. The up branch reads about
14% higher than the down branch, whose copies' drains sit at 0.9 V against
0.25 V and 1.25 V at their diodes.

Testbench memory and run time
-----------------------------

Each ngspice run of the channel with its three extracted blocks holds about
1.3 GB. With more than about sixteen runs at once on this machine's 23 GB the
kernel killed runs (exit code -9), and the testbenches reported nothing, so
scratch runs beside a whole run must stay few. sync and f0map now save only
the nets they read, sync ends 8 us after its last read with a largest step of
400 ns, and f0map solves with KLU. Each took about 30% less of one core's time
at tt, and every figure moved by at most 0.003 LSB, 1e-4 dB or 4e-6 of f0 over
target. A larger step moved the sync offsets by 0.013 LSB and the settle
errors by up to 0.014 LSB, so channel and settle were left as they were.

Servo hold on vref lowered f0
-----------------------------

The servo capacitor was first held on vref while watch was low, as the plan
gives it. Its 9.1 pF then joined vref's 7.2 pF, which carries the feedback
pairs' signal, and f0 at range L code 8 and tt fell from 956.8 Hz to 927.5 Hz
with watch low, the channel's default state. The servo is now held on vraw,
bias_dac's vref diode node ahead of the pseudo-resistor, which is at vref's DC
level and sees no signal. f0 is 956.8 Hz with watch low and 956.3 Hz with
watch high (AC of the whole channel, all blocks but the detector extracted).
bias_dac has vraw as a port for it.

Whole-run time-outs and a mismatch row without an analog figure
---------------------------------------------------------------

The first whole run with the detector stopped the channel testbench at tt and
ss_cold at its 20-minute limit, because model runs beside it held several
cores and the testbench needs about 18 minutes on a loaded machine. Its limit
is 30 minutes. The same run refused detect_false_mismatch, because all 30
samples printed the same count and nothing showed that mismatch acted. The
silence testbench now also prints the servo's gate against vo2 in each
sample (servo_offset_mv).

Shorter transient testbenches
-----------------------------

Most of the sign-off time goes to the channel, sync and settle testbenches,
and most of their timepoints sit at the ADC model's switching edges. At every
breakpoint ngspice cuts the step to a tenth of the last one and then lets it
grow by at most a factor of two per step, so each 62.5 us sample of the
channel testbench costs about 105 timepoints, whatever the tone does. The
number of simulated edges sets the run time far more than the record length.

The channel testbench now holds the ADC idle through the 8 ms of settling,
with the sample switch open and the capacitor on its precharge (the state
between acquisitions). The converter starts 2 ms (32 samples) ahead of the
first read sample, on the grid of a converter started at 10 us, so every
read sample falls at the same instant as before. The AC sweep for f0, the
settling time, the twenty periods read at range L code 8 and the rms about
the mean are unchanged. In the two probe runs of the channel testbench at tt
(extracted core, KLU in both, ADC from 10 us and from 6.01 ms) the accepted
timepoints went from 47,124 to 35,497.

The sync testbench ends 0.5 us after its last read instead of 8 us, which
drops the edges of pre and sample that followed it. Its three codes, the
20 us lead, the two warm-up periods and the four compared samples are
unchanged. The settle testbench runs its operating point only where the
precharge is set 0.2 V below out, reads vdd for its LSB from the
transient, and ends at 200 us (the fourth read is at 199.5 us, ahead of pre's rising
edge at 200.5 us). Its reltol of 1e-5 and its six cases of four
acquisitions are unchanged.

KLU (``.options klu``) is used in channel, sync, settle, thd, quietswitch,
current and syncsupply, none of which runs .noise. thd, powerup, wake,
current and syncsupply saved every node, and now save only the nets they
read. powerup, wake and rangeswitch stay on the default solver, because KLU
moved their settling times (powerup from 56.2287 ms to 56.2295 ms, wake from
49.3344 ms to 49.3351 ms, rangeswitch by 6 to 50 us on six of its ten figures,
whose times are read at timepoints) and saved no clear time (55 s to 56 s, 60 s to 47 s and
169 s to 156 s at tt).

Every run below is at tt with the extracted c4_core, bias_dac and buffer and
the detector's schematic, through ``signoff sim``, with the committed deck
(before) and the new deck (after) on the same ip/ files. Each pair ran at the
same time on a machine shared with other simulations, so a run time can move
by 10 to 20% with the load. The powerup and wake runs after the change (saves
only) ran later than their pairs. A first pair of settle runs gave 480 s and
400 s.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Before (s)
     - After (s)
   * - channel
     - 1224
     - 813
   * - sync
     - 864
     - 754
   * - settle
     - 460
     - 383
   * - thd
     - 233
     - 215
   * - quietswitch
     - 166
     - 131
   * - syncsupply
     - 148
     - 125
   * - current
     - 89
     - 77
   * - powerup
     - 55
     - 55
   * - wake
     - 60
     - 53

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - channel f0 (Hz)
     - 956.83
     - 956.83
   * - channel.gain_db
     - 36.095
     - 36.086
   * - sync.error_lsb, worst (range H code 15)
     - 0.12988
     - 0.12908
   * - sync.error_lsb, least
     - 0.00019673
     - 0.00014635
   * - sync.offset_lsb, range L code 2
     - 0.049726
     - 0.049133
   * - sync.offset_lsb, range L code 8
     - -0.29917
     - -0.29911
   * - sync.offset_lsb, range H code 15
     - -2.2397
     - -2.2408
   * - settle.error_lsb, worst (range L code 2, 0.2 V below out)
     - 0.08192
     - 0.08192
   * - settle.error_lsb, least
     - 0.013653
     - 0.015929
   * - thd.thd_db
     - -41.694
     - -41.694
   * - thd.thd_quiet_db
     - -37.389
     - -37.389
   * - powerup.settle_ms (vref, out)
     - 56.229, 68.203
     - 56.229, 68.203
   * - wake.wake_ms (vref, out)
     - 49.334, 34.989
     - 49.334, 34.989
   * - quietswitch.settle_ms (low to high, high to low)
     - 65.916, 36.080
     - 65.916, 36.080
   * - syncsupply.idd_ua
     - 0.32306
     - 0.32306
   * - current.idd_ua
     - 2.9490
     - 2.9490
   * - current.idd_l8_ua, current.idd_quiet_ua
     - 1.7804, 1.9958
     - 1.7804, 1.9958

Every sync.error_lsb and settle.error_lsb figure is listed in the next
section.

Held samples carry the transient's tolerance
--------------------------------------------

With the ADC started at 6.01 ms the channel's gain from its held samples fell
from 36.0948 dB to 36.086 dB. KLU is not the cause, because the probe run
with KLU and the ADC from 10 us gave 36.0948 dB again. The channel itself did
not change: out, sampled at the same instants in both probe runs, gives
35.9627 dB and 35.9628 dB, and vref, vo2 and out averaged over each period of
the tone agree within 3 uV through the record. The difference is in the hold node.
At the default reltol of 1e-3 each held sample carries a numerical error that
depends on the sequence of time steps through its acquisition and the
switch's opening. The two runs differ by up to 0.8 mV (0.1 to 0.25 mV rms)
over the first 230 samples, and agree within 1 uV over the last 100, where
both runs take the same steps. A change to the time
steps anywhere before the record can therefore move channel.gain_db by about
0.01 dB. The row's limit of 34 dB leaves 2.1 dB of margin, so the deck keeps
the default tolerances.

KLU moves the figures below the tolerance
-----------------------------------------

KLU orders and rounds the factorization differently from the default sparse
solver, so each Newton solution lands at another point within the tolerance
band. The sync testbench with only its shorter stop gave every figure of the
committed deck to its last printed digit (893 s), and with KLU the same
number of timepoints (4971, 4983 and 4990 rows at the three codes). The
held differences then moved by up to 0.003 LSB (1.3 uV), far inside
reltol 1e-4 of a 1.2 V sample.

.. list-table::
   :header-rows: 1

   * - sync, tt
     - offset_lsb before
     - offset_lsb after
     - error_lsb before
     - error_lsb after
   * - range L code 2
     - 0.0497265
     - 0.0491327
     - 0.0303824, 0.00488487, 0.012407, 0.0228603
     - 0.0303492, 0.00488435, 0.0120719, 0.0231616
   * - range L code 8
     - -0.299172
     - -0.299114
     - 0.000378524, 0.00930902, 0.00019673, 0.00873377
     - 0.000443218, 0.00954528, 0.000146353, 0.00924841
   * - range H code 15
     - -2.23969
     - -2.24081
     - 0.129877, 0.0161191, 0.0630129, 0.0507454
     - 0.129083, 0.0187432, 0.0626588, 0.0476812

The settle testbench's measures print seven digits, so a held sample or the
idle level is read to 1 uV (0.0023 LSB). Three of its 24 figures moved by
exactly that step and the worst did not move. The committed settle deck with
KLU alone gave the same 24 figures as the new deck (414 s), so the shorter
stop and the dropped operating points move none of them.

.. list-table::
   :header-rows: 1

   * - settle, tt
     - error_lsb before
     - error_lsb after
   * - range L code 2, precharge to vdd
     - 0.0250311, 0.0227556, 0.0227556, 0.02048
     - 0.0250311, 0.0227556, 0.0227556, 0.02048
   * - range L code 2, 0.2 V below out
     - 0.08192, 0.0796445, 0.0773689, 0.0750934
     - 0.08192, 0.0796445, 0.0773689, 0.0750934
   * - range L code 8, precharge to vdd
     - 0.02048, 0.0182044, 0.0159289, 0.0136533
     - 0.02048, 0.0182044, 0.0159289, 0.0159289
   * - range L code 8, 0.2 V below out
     - 0.0705422, 0.0659911, 0.0637156, 0.0637156
     - 0.0705422, 0.0659911, 0.0637156, 0.06144
   * - range H code 15, precharge to vdd
     - 0.0341333, 0.0318578, 0.0318578, 0.0318578
     - 0.0318578, 0.0318578, 0.0318578, 0.0318578
   * - range H code 15, 0.2 V below out
     - 0.0546133, 0.0500622, 0.0500622, 0.0500622
     - 0.0546133, 0.0500622, 0.0500622, 0.0500622

thd's f0 moved from 956.8316 Hz to 956.8329 Hz and thd_db from -41.6943 dB
to -41.6937 dB in the log, below the printed digits.

Channel testbench saved only the held node
------------------------------------------

The first version of the faster channel testbench saved only hold. The
.save line holds for the AC sweep as well, so the sweep had no out, f0 was
not found and the run gave no figure. The testbench saves out and hold.

Settle testbench printed a stale precharge level
------------------------------------------------

The first version of the faster settle testbench set the precharge level's
variable after ``destroy all`` had removed the vector it came from, so the
cases 0.2 V below out printed the previous case's level of 1.8 V. The
precharge itself was set correctly and the figures were not affected. The
variable is now set before the operating point's plot is destroyed.

Watch rising over mismatch samples
----------------------------------

While watch is low the servo capacitor is held at vraw and the integrator at
vss. When watch rises, the servo starts from vraw and must null the sum of the
pair's, the mirror's and stage 2's offsets and of vo2's difference from vraw.
Over 30 fixed mismatch samples at tt this start error spread from -23.4 to
+20.6 mV (sigma 10.6 mV), about twice the pair's own sigma. The servo settles
with a time constant near 10 ms at tt, and is within 0.1 mV of its final value
50 ms after watch rises (samples 1 and 2). Until then the pair passes the
remaining error as a signed current, and the integrator runs up wherever the
rectified error exceeds the threshold with its hysteresis leg (three units, or
0.63 nA at level 0).

The silence testbench (benches/detsilence.sp) therefore starts each sample
from the held state, with watch low, and raises watch 1 ms into the record. One
run gives the figures of detect_false_mismatch, detect_blanking_mismatch
(detect low again within 150 ms) and detect_rises_mismatch (at most one rising
edge). The record ends 160 ms after the rise, 10 ms past the blanking limit,
so that a detect still high at the end reads 160 ms and fails. The count of detect_false_mismatch
starts 60 ms after the rise, once the servo has settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - Window after watch rises
     - Reading
   * - watch_blanking_ms
     - 0 to 160 ms
     - last moment at which detect is high, 0 if it never rises
   * - watch_rises
     - 0 to 160 ms
     - rising edges of detect
   * - false_detects
     - 60 to 160 ms
     - rising edges of detect, a start already high counted as one
   * - servo_offset_mv
     - at 160 ms
     - the servo's gate minus vo2

The transient uses gear and KLU. Each sample took 29 to 47 s at tt (1155 s in
all, 575 s of wall time with two samples at once).

The table gives the silence testbench at tt over samples 1 to 30, with the
detector from its schematic and c4_core, bias_dac and the buffer extracted, on
the ten-unit tail. The servo step is the servo gate's move from vraw over the
record, which is the start error, and the integrator peak is the highest
voltage of the integrator in the record.

======  ==========  ==========  ===============  =================  ===========  =============  ========
Sample  Servo step  Integrator  servo_offset_mv  watch_blanking_ms  watch_rises  false_detects  Run time
        (mV)        peak (V)                                                                    (s)
======  ==========  ==========  ===============  =================  ===========  =============  ========
1       -5.35       0.031       -1.841           0                  0            0              34
2       -5.03       0.024       -5.249           0                  0            0              41
3       -13.19      0.310       -6.694           0                  0            0              38
4       -8.10       0.231       -0.288           0                  0            0              29
5       -8.96       0.043       -6.912           0                  0            0              39
6       -12.46      0.096       -4.641           0                  0            0              34
7       -23.36      1.081       -8.648           0                  0            0              45
8       -12.41      0.146       -1.696           0                  0            0              41
9       -10.25      0.063       1.167            0                  0            0              46
10      -8.62       0.054       -7.178           0                  0            0              37
11      1.65        0.003       7.096            0                  0            0              40
12      -3.71       0.019       -12.128          0                  0            0              39
13      -12.38      0.117       -1.818           0                  0            0              38
14      -7.63       0.046       -7.867           0                  0            0              36
15      15.84       0.167       2.760            0                  0            0              41
16      -3.94       0.022       -0.819           0                  0            0              38
17      6.44        0.029       -1.950           0                  0            0              37
18      6.98        0.034       -2.306           0                  0            0              44
19      13.22       0.075       12.814           0                  0            0              36
20      -17.06      0.543       -0.671           0                  0            0              33
21      20.56       1.008       6.077            0                  0            0              36
22      4.28        0.019       -2.378           0                  0            0              33
23      -15.75      0.626       -6.844           0                  0            0              36
24      -1.63       0.006       -0.389           0                  0            0              38
25      14.20       0.167       -2.255           0                  0            0              39
26      4.12        0.009       -10.402          0                  0            0              32
27      -14.10      0.163       -8.362           0                  0            0              45
28      -2.91       0.022       -11.662          0                  0            0              43
29      -6.37       0.028       -9.618           0                  0            0              47
30      9.46        0.234       3.378            0                  0            0              40
======  ==========  ==========  ===============  =================  ===========  =============  ========

No sample raised detect, so the three rows hold at tt. The margin is smaller than
these zeros suggest. The integrator's peak grows steeply with the start error,
and sample 7 (-23.4 mV) reached 1.081 V against the comparator's rising trip of
1.23 V at tt. Samples 7 and 21 put the trip near a start error of 25 mV, which
about one part in forty has at the spread of these samples.

The same testbench was run at ss_cold over samples 1 to 8, where the
comparator trips at 0.96 V. Sample 7 (start error -23.6 mV) raised detect once
after watch rose, and detect was low for good 53.6 ms after the rise, with no
detect in the settled window. The other seven samples stayed low, and their
figures were within 0.5 mV and 0.04 V of those at tt. These runs took 42 to
51 s a sample. A part with such a start error gives the host one interrupt
after watch rises, within the blanking time that detect_blanking_mismatch
bounds, and detect_rises_mismatch rejects a second one.

The planted open_servo fault (the servo side of the pair on vraw) was applied
to a copy of the tree and run over samples 1 to 4 at tt. With the servo out of
the loop the pair keeps the whole start error. Samples 3 and 4, whose start
errors are 13.2 and 8.1 mV in the intact circuit, raised detect and held it to
the end of the record (false_detects 1, watch_blanking_ms 160, watch_rises 1).
Samples 1 and 2 (5.3 and 5.0 mV) stayed low. The fault is caught by
detect_false_mismatch, and also by detect_blanking_mismatch. Its runs took 43
to 46 s a sample.


Detector testbenches on the ten-unit tail
-----------------------------------------

detlatency, detnoise, detblanking, detsupply and detsilence now solve their
transients with KLU, and detnoise saves only detect. Each was run at tt with
the ten-unit tail, and detlatency, detsupply, detblanking and detnoise also
without KLU on the same tail. The twelve-unit figures are the datasheet's,
from the whole run of 2026-12-24 07:19 UTC at tt, without KLU.

.. list-table::
   :header-rows: 1

   * - Figure
     - Twelve units
     - Ten units, no KLU
     - Ten units, KLU
   * - latency, level 0 (ms)
     - 8.62
     - 11.380
     - 11.380
   * - release, level 0 (ms)
     - 26.09
     - 25.764
     - 25.755
   * - latency, level 3 (ms)
     - 3.04
     - 4.080
     - 4.069
   * - release, level 3 (ms)
     - 8.95
     - 8.326
     - 8.320
   * - added by watch, idle (nA)
     - 15.6
     - 13.81
     - 13.81
   * - added by watch, 25 mVpp at out (nA)
     - 18.1
     - 15.582
     - 15.580
   * - watching current, idle (uA)
     - 0.223
     - 0.2214
     - 0.2214
   * - watching current, 25 mVpp at out (uA)
     - 0.226
     - 0.2232
     - 0.2232
   * - false detects in 200 ms of noise
     - 0
     - 0
     - 0
   * - blanking, range L to H (ms)
     - 32.0
     - 31.50
     - 31.53
   * - blanking, range H to L (ms)
     - 47.6
     - 48.02
     - 48.08
   * - blanking, quiet low to high (ms)
     - 88.9
     - 91.56
     - 91.53
   * - blanking, quiet high to low (ms)
     - 42.1
     - 42.73
     - 42.78
   * - blanking, code 0 to 2 (ms)
     - 75.5
     - 80.42
     - 80.38
   * - blanking, watch rising (ms)
     - 0.0
     - 0
     - 0

The tail accounts for every change beyond a few tens of us. For a given
amplitude the signed current is 1.2 times smaller, so the integrator's net
current at twice the threshold falls, and the latency grew from 8.62 to
11.38 ms at level 0 and from 3.04 to 4.08 ms at level 3. The release moved by
under 0.7 ms. The added supply fell by 1.8 nA idle, the two tail units' share
of the bias, and by 2.5 nA with the tone. The blanking after quiet rises and
after code 0 grew by 2.7 and 4.9 ms, and the other changes moved by under
0.7 ms. KLU moved no time by more than 61 us and no current by more than
0.002 nA. That is within the largest step of each testbench (20 us in
detlatency, 100 us in detblanking), but it changes the last digit that the
datasheet prints in six places: the release at level 0 (25.76 to 25.75 ms),
the latency and release at level 3 (4.08 to 4.07 ms, 8.33 to 8.32 ms), and the
blanking after range H to L (48.0 to 48.1 ms), quiet low to high (91.6 to
91.5 ms) and quiet high to low (42.7 to 42.8 ms). KLU shortened detblanking by
13% and detnoise by 25%, and left detlatency and detsupply within 2%.

.. list-table::
   :header-rows: 1

   * - Testbench at tt
     - Run time without KLU (s)
     - Run time with KLU (s)
   * - detlatency
     - 152
     - 149
   * - detsupply
     - 146
     - 148
   * - detnoise
     - 401
     - 301
   * - detblanking
     - 254
     - 220
   * - detsilence, each of 30 samples
     - not run
     - 29 to 47


Detect raised by a trapezoidal step after watch rises
-----------------------------------------------------

The first watch-rise runs of the silence testbench used the trapezoidal rule
with a largest step of 100 us. In sample 4 at tt, detect rose about 30 us after
watch rose and stayed high for some 40 us. While the pfet bias vbp falls from
its held level to its running level (1.27 V to 1.05 V in about 50 us), one
17 us step carried idle from 1.81 V to 0.58 V. The same sample run with a
largest step of 10 us, or with gear at 100 us, keeps idle within 60 mV of vdd
and detect low. The testbench now uses gear, as detblanking does, and the
other figures of samples 1 to 4 moved by under 0.001 mV of servo offset and
0.2 mV of integrator peak.

A deck copied from a run folder and run by hand without that run's start-up
file (spice/.spiceinit, which sets ngbehavior=hsa) showed no glitch at the
coarse step and took four times as long, so scratch runs of a sample must
copy that file beside the deck.


Negative zero blanking time
---------------------------

A blanking time formed as the product of the time after the rise and the
detect flag printed -0 in samples where detect never rose. The figure is now
set only when detect has been high, and reads 0 otherwise.

Other testbenches on KLU, and the quiet map apart
-------------------------------------------------

The mismatch and stability testbenches and the model's c4_core, bias_dac and
agreement decks now solve with KLU, none of them running .noise. Each pair
below ran at tt through ``signoff sim`` on the same tree, the committed deck
beside the new one.

.. list-table::
   :header-rows: 1

   * - Testbench at tt
     - Before (s)
     - After (s)
     - Figures
   * - mismatch, three samples
     - 100, 91, 95
     - 73, 83, 92
     - sigma over mean 0.0202495 and 0.0202497 at L2, the quiet figures within 4e-7
   * - stability
     - 194
     - 162
     - pm_deg 81.0037 in both
   * - model (c4_core block runs)
     - 517 (321)
     - 394 (202)
     - f0_error_pct 0.08246 and 0.082565

The model's f0 at range L code 8 in quiet mode moved from 957.61 Hz to
957.62 Hz. Its sections are fitted to c4_core's complex response at every
code, which KLU solves to another point within the tolerance, so
f0_error_pct moved in its fourth digit. The powerdown testbench moved from
1.0551 nA to 1.0589 nA with KLU and gained nothing, so it stays on the
default solver.

The quiet map now has its own testbench (f0quiet), apart from f0map's 28 codes
of both ranges, so that the quiet_supply_gate fault reruns 14 codes instead
of 42 at each corner. The locked rows on f0map keep every case. At tt f0map
took 195 s and f0quiet 134 s, with the figures of the combined testbench
(the misuse at range H code 8 still gives 2681.4 Hz and 26.30 dB).
short_dac_leg, which moves every step of idac from code 7 on, is caught by
dac_steps in bias_dac's own configuration, a testbench of seconds, instead of
by f0map at three corners. wide_offset_sink stays on f0_accuracy, because a
code-independent current cancels in every step of dac_steps, and it is the
fault that moves the model's f0.

The four configurations read nothing of each other's runs, so make test runs
them side by side and prints each log once all have ended.

Threshold read far under the comparator's trip
----------------------------------------------

The threshold testbench fitted the integrator's slope at 1.05 and 1.15 of the
nominal from an empty integrator and extrapolated to zero slope, so it read
the pair's tanh as a line and read the slope over the lower part of the
integrator's range. The integrator is not ideal. Its copies are short pfets
whose current falls as their drain voltage shrinks, so a steady tone lifts
the integrator towards an equilibrium, and a tone whose slope is positive at
0.9 V can stall under the trip. At range L code 2 level 0 and tt with ten
tail units, a tone at 1.1 of the nominal rose at 4.8 mV/ms from 0.91 V and
never raised detect in 130 ms. The slope reads therefore have to be taken
just under the trip.

The comparator's trip on the integrator also depends on how fast the
integrator reaches it. Lifted by a tone at twice level 3's nominal, detect
rose with the integrator at 1.19 V (tt) and 1.50 V (ff_hot). Lifted by a tone
at 1.3 times level 0's nominal it rose at 1.115 V and 1.339 V, and reads held
between the two levels raised detect during the read. The testbench takes the
trip once a corner from the slow lift.

A first version stopped the lift where the comparator's internal node had
fallen by 50 mV and cut the tone. The starved stage swings that node within
microseconds once the integrator crosses its trip, so detect always rose. A
version that held the integrator through a 1 MOhm switch from the testbench
raised detect through the starved stage when the switch stepped and tripped
the comparator while the integrator was held, and was dropped, because no
bench element should touch the detector's nodes.

The testbench now lifts the integrator with a tone that moves it by at most
0.2 V a period, climbs it with the upper tone of a pair to a margin of
0.08 V plus 0.15 of the swing of one period at the threshold legs' current
under the trip, and reads a tone under and a tone over the estimate, each for
whole periods between the same phase at both ends. It then holds the upper
tone until detect rises. A held tone that stalls under the trip becomes the
lower tone, with its slope taken as zero, and the pair moves up. The figure is
interpolated between the two reads and never extrapolated. Reads that do not
bracket after four moves, or a detect that rises during a lower read or a
climb, print ``ratio = failed``, and signoff then reports the row as not
measured (checked with a run in which two range H cases failed).

With ten tail units an earlier version of this testbench read 1.08 to 1.10 of
the nominal at tt at range L codes 2 and 8, so the tail has eleven units.

At range H code 15 the integrator's ripple is small, and the comparator let
the integrator's mean pass the trip taken at range L code 8 without switching
(1.52 V against 1.339 V at ff_hot, level 3, rising at 0.09 V/ms). The upper
tone's hold, sized from that trip, ran out and the tone was taken as stalled,
so the pair moved up four times and read 1.268 of the nominal, and at ss_cold
level 0 a tone taken as stalled raised detect during the next read and the
case failed. Each hold now lasts at least 20 ms.

With the other cases of that run (eleven tail units, signoff sim at the three
corners, every block but the detector extracted) the figures at range L were:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - L2 level 0
     - 0.962
     - 0.927
     - 1.080
   * - L2 level 3
     - 0.989
     - 0.949
     - 1.043
   * - L8 level 0
     - 0.983
     - 0.942
     - 1.127
   * - L8 level 1
     - 0.963
     - 0.925
     - 1.041
   * - L8 level 2
     - 0.962
     - 0.921
     - 1.024
   * - L8 level 3
     - 0.966
     - 0.924
     - 1.023

The run before it, with the same method but two moves at most and a narrower
pair at range L code 2 level 3, took 662 to 844 s a corner, against about
1,350 s for the fitting testbench. The run of the table took 1,353 to 1,748 s,
with the false stalls at range H and a whole sign-off run started beside it.
The whole run's figures are in doc/runtimes.md.

The confirmation testbench (detconfirm, signoff sim at tt, every block but the
detector extracted) held tones at 0.95 and 1.05 of range L code 8 level 0's
figure of 24.58 mVpp for 300 ms after watch rose. At 23.15 mVpp at out detect
stayed low, and at 25.58 mVpp it rose once, 139.9 ms after watch. The level 3
pair ran later on the same tree (commit 39f0527), each tone in its own run of
the same testbench with its loop cut to that tone. The tones are set from the
channel's peak gain, and against level 3's figure of 96.62 mVpp they measured
90.41 mVpp (0.936) and 99.85 mVpp (1.033) at out. At the lower one detect
stayed low for the 300 ms, and at the upper one it rose once, 40.7 ms after
watch.

Detector drawn
--------------

The input pair and its nfet mirror were single devices of l = 5 and l = 4,
which cannot be drawn as two interleaved halves. Each side is now two series
halves of half the length (l = 2.5 for the pair, l = 2 for the mirror), drawn
ABBA with a dummy at each end, so each side keeps its W/L and the two sides
share one centroid. The bias diode, the threshold legs, their hysteresis legs
and the comparator's sinks form one common-centroid nfet array on vdet, and
the pfet bias diode, the pair's tail and the rectifier's reference one array
on vbp. The drawn detector is 206.3 um by 187.1 um (38,595 um2), with vo2's
pin on metal 3 at the left edge, and its extraction holds 1,996 fF of wiring
capacitance.

detector_threshold is read by benches/trip.sp on the extracted detector alone,
fed at vdet with its tap current and at vraw from a diode at its two taps'
current, both from sources, with a tone on vo2 about vraw. It uses the
bracketing method of detthreshold. The first slow lift takes the comparator's
trip on the integrator, and each level then climbs, reads a pair of tones and
holds the upper one until detect rises. The margin under the trip is 0.15 V
plus 0.15 of one period's swing, wider than the channel's testbench uses,
because an integrator held 0.1 V under the slow lift's trip for a few periods
raised detect in this testbench. ngspice prints "Too many iterations without
convergence" after each `stop when` interrupts a transient; the run goes on
from the stop, and no figure is read at that point.

In the whole run of e2adbc7 (signoff run signoff/detector.toml, on a clean
clone under .ci/run) the figures were:

.. list-table::
   :header-rows: 1

   * - Level
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 1.080
     - 0.990
     - 1.125
   * - 3
     - 1.033
     - 0.984
     - 1.103

Every figure lies in 0.85 to 1.2. The three trip runs took 22 to 29 s
together. short_threshold_leg draws the always-on base leg with one of its two units,
and the same run read 0.682 to 1.008, three of six figures
outside the row, worst 0.682 at ss_cold.

With the detector extracted, the channel's detthreshold read these figures in
the same whole run (every block extracted on its own). The case at range H
code 15 level 3 and ff_hot gave no figure, and the next section gives the
reason.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - L2 level 0
     - 1.001
     - 0.951
     - 1.085
   * - L2 level 3
     - 1.030
     - 0.974
     - 1.060
   * - L8 level 0
     - 1.033
     - 0.982
     - 1.106
   * - L8 level 3
     - 1.024
     - 0.978
     - 1.091
   * - H15 level 0
     - 1.199
     - 1.136
     - 1.293
   * - H15 level 3
     - 1.120
     - 1.071
     - none

Threshold hold without an upper bound
-------------------------------------

In the clean-clone run of e2adbc7 the channel's detthreshold ran out of its
45 minutes at ff_hot, in its last case (range H code 15, level 3). Its pair
bracketed with the upper tone rising at 0.00083 V/ms from 1.412 V, and the
hold of that tone was sized as twice the time that slope needs to pass the
comparator's trip (1.500 V) by the margin, about 0.4 s of a 15 kHz tone. The
hold now lasts at most 100 ms, and a tone that has not raised detect by then
is taken as stalled, so the pair moves up. The longest rise of detect in the
held tones of that run was 56.5 ms. The same bound went into the trip
testbench. A run of detthreshold alone at ff_hot (signoff sim, on the
working tree with the macro drawn, 1,330 s) held that tone for 100 ms without
a rise, moved the pair up, saw detect rise 4.2 ms after the tone at 1.291 of
the nominal and read 1.188. Its other five cases read within 0.002 of the
whole run's.

Macro wiring on vo2
-------------------

vo2 carries the filter's output at high impedance, so every femtofarad of
wire on it lowers f0, and about 70 fF would use up f0_accuracy's margin at
ss_cold range H code 15. The buffer and the detector therefore sit in the row
under c4_core, beside the core's vo2 bus. vo2 leaves the core on metal 4 and
runs straight down for 123 um to the detector's pin, and the buffer's input,
mirrored to face it, joins from the side over 74 um. `make extracted` printed
342.94 fF on vo2 in the macro against 325.48 fF in the three blocks' own
extractions, so the macro's wires add 17.46 fF, which is held under 20 fF.

vgate swings by about 1.6 V with every edge of sample, and it crosses the
channel between the row and the core beside vbuf, the trickle units' gate. Its
metal 3 track keeps 2.5 um from the other tracks and has no supply strap over
it, and the macro's wires add 36.30 fF to vgate (123.43 fF against
87.13 fF in bias_dac's and the buffer's own extractions).

LEF pins without a direction
----------------------------

`port makeall` numbers the labels as ports but leaves each port's class and
use unset, so Magic's first LEF of the macro had no DIRECTION or USE in any
pin. With a label selected, `port makeall` also made a port of that label
alone. The script now selects the whole cell first and sets each port's class
(input, output or inout) and use (signal, power or ground) from the
subcircuit's pin list.

Whole runs killed for memory
----------------------------

Each .noise run of the flat macro holds about 2.6 GB. The first run of the
macro's configuration ran its three corners at once beside a whole sign-off
run of the channel, whose sync testbench holds 2.6 GB a corner, and beside
model runs. The kernel killed the ff_hot .noise run for lack of memory, and the
fault's rerun lost the same corner, so the fault looked uncaught. `make test`
runs all six configurations side by side on a machine of 24 GB without swap,
so the macro's configuration runs two simulations at a time.

Core bus lines moved by a fault
-------------------------------

The macro first placed its vias on c4_core's bus lines at fixed points. The
device helpers give each bus net its line in the order in which the rows
first use it, and quiet_supply_gate, which gates the quiet tails' supply
switch by quiet instead of range, uses quiet in an earlier row than before.
In the patched core range, vss and quiet changed lines (4.5, 6.5 and 7.5 um
became 6.5, 7.5 and 4.5 um), so the macro's quiet pin landed on vss, and in
the clean-clone run of e780084 the fault's rerun stopped at extraction with
quiet and vss shorted instead of failing f0_quiet. The macro now reads the
place of each of the core's bus lines that it joins from the core's port
labels. The unpatched macro is unchanged (the same LEF, and a GDS that
differs only in its time stamps), the patched one extracts, and f0quiet at
tt on it read f0_quiet at 0.301 (signoff sim, a copy with the patch applied).

Blanking on the flat macro at tt
--------------------------------

In the clean-clone run of e780084 detect_blanking read 159.99 ms at tt, over
its 150 ms, after the change of range both ways and the change of quiet back
to low, while ss_cold and ff_hot read 110.6 and 73.0 ms and the four
separately extracted blocks had read 94.0 ms at tt (run of e2adbc7). With no
tone, detect fell 46 ms after the range change and rose again at 125.7 ms,
because the servo's gate drifted from 0.3555 V to 0.345 V while vo2 stayed at
0.362 V. The servo's copies carry about 0.3 pA, and ngspice puts its gmin of
1e-12 S across every junction, which at these voltages is a current of the
same size. The same deck read 34.5 ms without signoff's start-up file and
34.4 ms with it and gmin at 1e-15, so the figure came from the simulator's
conductance and not from the drawn wiring. detblanking now sets gmin to
1e-15. With it, detblanking on the macro (signoff sim at each
corner) read at worst 84.5 ms at tt, 104.0 ms at ss_cold and 90.8 ms at
ff_hot.

Stage 1's forward loop in quiet mode under 60 degrees
-----------------------------------------------------

With quiet high, stage 1's forward loop read 52.4 to 54.2 deg of phase margin
at range L codes 2, 8 and 15 over the three corners, against the stability
row's 60 deg (schematic stages and bias mirror with the other blocks drawn, as
benches/stability.sp builds them). The stability testbench had run quiet low only, so CI passed. The quiet cell's
38-unit load bank on vo1, raised to centre the quiet map, lengthened stage 1's
tau_H until the loop's unity gain fell from about 3.8 kHz to 1.0 kHz at code 8
while f0 stayed, so tau_H and tau_L came close and the stage's Q rose. Taking
units off the bank alone raises f0, so the balance has to move at tau_L too:
less feedback current in quiet mode, or more C2.

Scratch runs of single changes (schematic core, range L with quiet high, codes
2, 8 and 15) gave the phase margin at tt and the spread of f0 over target from
ff_hot at code 2 to the lowest of the three codes at ss_cold. The spread is
what f0_quiet must hold inside 1.2/0.8 = 1.5, and every change that lowered
stage 1's Q widened it, because the high Q had also flattened the quiet map:

.. list-table::
   :header-rows: 1

   * - Quiet cell (C1, C2, bank, feedback stacks and tail units)
     - Phase margin, tt
     - Spread, schematic
   * - 30, 3, 38, 3 and 24 (as built)
     - 52.4 to 53.8 deg
     - 1.455
   * - 30, 3, 32, 2 and 16
     - 62.0 to 63.2 deg
     - 1.482
   * - 30, 3, 34, 1 and 12
     - 65.7 to 66.1 deg
     - 1.495
   * - 30, 3, 34, 1 and 8
     - 69.9 to 70.5 deg
     - 1.511
   * - 40, 4, 28, 3 and 24
     - 62.8 to 64.2 deg
     - 1.481
   * - 40, 4, 28, 2 and 16
     - 69.3 to 70.1 deg
     - 1.502
   * - 30, 3, 38, none
     - 80.7 to 80.9 deg
     - not run; peak gain 34.1 dB at code 2

The extracted macro, with f0quiet at each corner, gave 0.822 to 1.175 as
built (spread 1.430), 0.834 to 1.206 with C1 and C2 of 40 and 4 units and a
28-unit bank (f0_quiet missed at ff_hot), and 0.813 to 1.188 with the feedback
cut to two stacks as well (spread 1.460). The quiet switch did not slow with less feedback current (63.1 ms against
64.6 ms at ss_cold, schematic core).

The quiet cell now has C1 of 40 units and C2 of 4 (the first cell's gain of
10), a 28-unit bank and a feedback segment of two stacks a side on 16 tail
units, so the feedback in quiet mode is three times the default against five
times its C2, and stage 1's tau_L grows by 5/3. Signoff sim of the stability
testbench on this tree reads 69.5 to 70.8 deg in quiet mode at the three
corners (unity gain 226 to 2,250 Hz), and at tt every quiet-low case is
unchanged within 0.1 deg. On the extracted macro, f0quiet reads 0.813 to 1.188, peak
gain at least 36.24 dB; noise_quiet 13.5, 14.0 and 14.9 uV and noise 24.2,
26.4 and 29.7 uV (ss_cold, tt, ff_hot); thd_quiet -36.57 dB at worst; and
quiet_switch 73.4 ms at ss_cold. The C1 bank still loads in with quiet low,
so the input sees about 40 pF instead of 32 pF, and quiet high in range H now
gives f0 of about 5.1 kHz at code 8 and tt.

Lowering stage 1's Q in quiet mode also made f0 follow mismatch more. The
clean-clone run of a984169 reads f0_mismatch_quiet_l2 and _l8 at 0.0418 and
0.0391 (30 samples at tt, extracted macro), where the run of 00d52ff had read
0.0275 and 0.0216, against 0.06. Scratch runs of the mismatch testbench on
the schematic core (30 samples at tt, range L code 8 in quiet mode) read
0.0203 as built, 0.0250 with C1, C2 and the bank alone changed, 0.0341 with
the feedback cut to two stacks alone (bank 32), and 0.0323 with both, so the
cut of the feedback carries most of it.

Core pins of the macro at fixed heights
---------------------------------------

The macro placed the vias of the core's in, range and quiet pins at fixed
heights in the core. With two quiet feedback stacks instead of three the core
lost 16.8 um of height, in's via landed on another net and the
extraction of the macro stopped with in and vss shorted, and once in's height
was moved, range's via met a metal 4 join between the core's two sides (LVS
of the macro). Each via now sits at the end of its own bus line, where the
core's port label is, and the macro's extraction matches its schematic.

Watch rising from an unconverged operating point
------------------------------------------------

With the quiet cell of two feedback stacks, detblanking read 116.2 ms at
ss_cold after watch rose (signoff sim on the extracted macro), against 0 ms
before. The operating point with watch low had failed (gmin and source
stepping both failed), ngspice had gone on from its transient op with vraw
at 0.11 V instead of 0.41 V, and the 116 ms was the references' own power-up.
More iterations and steps (itl1, gminsteps, srcsteps) and a nodeset on vraw
and vref did not bring the operating point back. The testbench now takes its
operating point with watch high, as in the other three changes, lowers watch
at 1 ms and raises it 20 ms later, when the servo is held at vraw and the
integrator at vss. It reads 0 ms after watch rises at every corner, and the
row's worst figure is again the change from code 0, 104.07 ms at ss_cold.

The same netlist change moved the mismatch draws of every device after the
quiet cell in the netlist. In detsilence at tt, sample 8 now moves the servo
by 21.9 mV after watch rises and raises detect once, for 47.2 ms
(detect_rises_mismatch 1 against at most 1, detect_blanking_mismatch 47.2 ms
against 150 ms), where the 30 samples of the earlier netlist raised it in none.
Their largest positive move, 21.0 mV, had left the integrator at 0.24 V.
