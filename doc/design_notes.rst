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
