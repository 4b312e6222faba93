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
collapsed and the lead had to be 50 us. The units are now w = 1 l = 1 at the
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
