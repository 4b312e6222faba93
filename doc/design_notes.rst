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
