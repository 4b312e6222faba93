Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only
the specification, the plan and the locked rows. Each finding below was
worked as a concrete case, and the plan was changed for each. A second
reading of the plan added findings 10 to 12. The last column names the
testbench or run in this repository that covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fatal
     - Series range nfets on seven diode units in the bias mirror conduct
       when range is high, so range L gave the H current and every f0 ratio
       came out as 8 or 1/8.
     - The range bit moved into bias_dac. Each binary leg has a companion of
       seven times its units behind a second series nfet gated by range.
       The bias mirror has no switch.
     - f0map (f0_accuracy at all 28 codes)
   * - 2
     - fatal
     - With vref at 0.6 V and 0.9 V of pfet gate drive at nA, the OTA tails
       kept only 0.05 V at ss_cold, and out would have needed 1.6 V.
     - vref near 0.35 V, input-pair wells tied to their tails, at least
       0.15 V across every current source.
     - thd, channel, settle and f0map at ss_cold
   * - 3
     - fatal
     - f0 reached 1.28 of target at ff_hot L2, because the MIM corners are
       -11.2% and +13.4% and width-ratio legs move by up to 18% between
       corners.
     - Every mirror leg is built from one unit geometry in series and
       parallel. Typical f0 is centred at 0.98 to 0.99 of target.
     - f0map at every corner
   * - 4
     - serious
     - Stage 2's C1 was treated as a grounded load. Its v1 is no virtual
       ground at f0, so the pair peaked 16% low with 2.4 dB less gain.
     - Both stages are sized and centred together from c4_core runs, stage
       2 has C1 of nine units.
     - f0map (f0_ratio, peak_gain_db)
   * - 5
     - serious
     - THD was budgeted on the forward OTA, but stage 2's feedback OTA sees
       the whole 220 mVpp at vo2 and gives about -40 dB.
     - Stage 2's feedback pair is source degenerated for four times the
       linear range and runs four times the tail current.
     - thd at every corner
   * - 6
     - serious
     - The vref filter corner sat at 11 kHz, and nfet flicker in 16 um2
       mirror devices gave 10 uV alone, 25.5 uV at the worst corner.
     - vref is filtered below 10 Hz, mirror nfets are 100 um2 or more,
       stage 1's feedback pair stays plain.
     - noise at every corner
   * - 7
     - serious
     - A stability testbench with the feedback OTA held off sees a single
       integrator and reads about 90 degrees whatever the design.
     - The loop is opened at each forward OTA output with the feedback OTA
       biased as in use, at L2, L8 and H15, and Q is kept at or below 0.75.
     - stability at every corner
   * - 8
     - serious
     - The ADC's step reaches vo2 through the follower's gate capacitance,
       and stage 2 integrates it, so vo2 moved by 2.4 mV at H15.
     - A small follower gate, a MIM load on vo2, settle run at L2, L8 and
       H15.
     - settle at every corner
   * - 9
     - minor
     - The settle figure was divided by vdd/8192, and the default reltol
       cannot resolve 0.2 mV.
     - error_lsb in LSB of vdd/4096, reltol 1e-5 in that testbench.
     - settle
   * - 10
     - serious
     - A pfet filter resistor between two nodes near 0.35 V with its gate
       at vss gets 0.35 V of drive, passes about 1 fA, and leaves vref
       rising for minutes after power-up while every testbench starts from
       a solved operating point.
     - The filter resistor is a long nfet whose gate is biased by an nfet
       stack on the vref diode. A start-up testbench begins with every node
       at 0 V.
     - powerup (project row startup)
   * - 11
     - serious
     - A settle testbench that starts the sample capacitor 0.2 V below out
       hides a 4 us slew from vss, because only the 1.3 uA source can pull
       out up.
     - The ADC must precharge its capacitor to vdd before each acquisition,
       and the follower then discharges it. The settle testbench runs both
       the vdd start and the 0.2 V start.
     - settle at every corner
   * - 12
     - serious
     - Peak gain and noise are required on the extracted core, but every
       testbench simulates the schematic c4_core. About 12% of routing
       capacitance across each C2 costs 2 dB of gain.
     - c4_core is drawn, and signoff/khaki_band.toml simulates its extraction
       in every testbench of the channel. signoff/c4_core.toml (kind analog)
       holds its peak gain alone on the extracted netlist.
     - f0map and noise at every corner on the extracted core, core_peak_gain

Second revision
---------------

The first transistor runs missed f0_accuracy, so every OTA was split into an
L and an H segment that keep each input pair between 10 and 100 nA per W/L,
and the revised plan was reviewed again against probes of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - fatal
     - An H segment without bias is not off. Its diode still carries
       the off leg's leakage and the tail units' drain junctions leak from
       vdd, so the floating tail rises about 0.5 V above the pair's gates and
       the pair carries about 24 pA. At ff_hot L2 this adds 32% (7 tail
       units) to 56% (28 units) to stage 2's feedback gm and puts f0 at 1.28
       to 1.30 of target. Centring cannot remove it, because the error falls
       as 1/N.
     - Every H tail has a pfet clamp to vss with its source and well on the
       tail and its gate on the range pin. It conducts in range L and holds
       the pair off, and it is off in range H. In the probe the feedback gm
       came back to within 0.1% of the L segment alone at every corner.
     - f0map at every corner (L2 at ff_hot)
   * - 14
     - serious
     - Short H pair devices move their gm/Id window by 7.3% to 8.4% at ff and
       70 C, against 5.9% for 0.6/20 and 2.4% for the 0.42/20 feedback
       units. H2 at ff_hot then comes to 1.195 of target, only 0.2% to 0.5%
       below the limit.
     - Each range is centred on its own from its worst corners, range H near
       0.97 of target. The H segments are long devices wherever v1's
       capacitance allows.
     - f0map at every corner (H2 at ff_hot, H15 at ss_cold)
   * - 15
     - serious
     - The stacked feedback pairs couple their tails' second harmonic onto
       vref through about 0.22 pF, against 0.032 pF in the first cut. Stage
       2's forward pair, still on vref, returns 0.9 to 1.5 mV of second
       harmonic at out, and THD at ff_hot comes to -37.3 to -32.1 dB.
     - Stage 2's forward pairs take vref2, a third filtered copy, and vref
       feeds only the feedback pairs.
     - thd at every corner
   * - 16
     - minor
     - pfet_01v8 has no model longer than 20.2 um, and ngspice stops on one
       long feedback device. A stack of seven units lags at pA currents, by
       50 degrees for the L segment at H2 and 2 kHz, which lowers stage 2's
       f0 by 3% at H2 and 6% at H15 and brings H15 at ss_cold near 0.82.
     - Feedback pairs are series stacks of equal units no longer than
       20 um. The lag is a term of the f0 budget, taken from c4_core runs.
     - f0map, and stability at H2 and H15
   * - 17
     - minor
     - After a change from H to L nothing pulled the H diode up, so it
       discharged its own 13 pF of tail gates with its falling current.
       10 ms later the H tail still carried 1.2 nA, 8% of the L2 tail and 2%
       on f0. No testbench changed the range.
     - Each H diode is pulled to vdd in range L, and the tail clamps of
       finding 13 hold the H pairs off against leakage. A testbench goes from
       L to H and back at code 2 and has its own settling row.
     - rangeswitch (project row range_switch)

Third revision
--------------

The plan added a sample-synchronous buffer, power-down at code 0 and a quiet
range L. One reviewer hunted what breaks in ordinary operation and at mode
changes, with a nodal hand model of both stages and probes of the kit.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - fatal
     - With quiet low, a switched-out bank of stage 1's second cell parked
       on vref1 makes vref1 follow v1's divider, and the peak gain falls
       from 36.2 dB to 29.5 dB (k = 2) or 24.5 dB (k = 3).
     - The bank's plates are held by long pfets gated by quiet (vo1's side
       at vdd, v1's side about a threshold above vss, because a v1 plate at
       vdd overloaded the feedback OTA when quiet rose) and C2's bank is cut
       from vo1, never parked on a filtered reference.
     - every locked row with quiet low (f0map, noise, thd at every corner),
       quietswitch (project row quiet_switch)
   * - 19
     - fatal
     - With sample pulsed, out steps by about 182 mV and kicks vo2, and the
       gated units kick vbuf. With a 2 us lead the held sample is off by
       several LSB.
     - The gated gates join vbuf through an nfet gated by sample and sit at
       vdd while it is low. Their charge lifts vbuf by about 0.1 V at each
       rising edge, so sample leads the acquisition by 50 us, chosen from
       runs (doc/design_notes.rst). The held sample is compared with a
       channel with sample tied high, the mean difference removed and
       printed as the mode's offset.
     - sync (project row sync_settling), syncsupply (project row
       sync_current), fault gated_on_vbuf
   * - 20
     - serious
     - With quiet high stage 1's load does not scale with the cell, so f0
       moves by x1.18 to x1.21, and stage 2's noise does not scale either.
     - Quiet is centred as its own network by a 28-unit load bank on vo1
       switched with the cell, and its noise row holds 18 uV. vref1 carries
       29 pF, because the tails' noise cancels on stage 1's forward pairs only
       while vref1 and v1 carry similar capacitance.
     - f0map (project rows f0_quiet, f0_quiet_monotonic, peak_gain_quiet),
       noise (noise_quiet), mismatch (f0_mismatch_quiet_l2 and _l8), fault
       quiet_supply_gate
   * - 21
     - serious
     - At code 0 the buffer's bias tap with its diode and sinks and the idac
       offset tap keep running, 32 to 35 nA at 70 C, and a four-input NOR
       would be a logic gate.
     - Every fixed tap (buffer, both vref taps, idac offset) has four
       parallel nfets gated by code0 to code3 in series, and four series
       pfets gated by the code pins pull vbuf and vgate to vdd at code 0.
     - powerdown (project row powerdown_current), wake (project row wake),
       fault open_buffer_tap
   * - 22
     - serious
     - Quiet high in range H joins an unbiased bank to v1, since a pfet gated
       by range cannot switch the 0.35 V plates, and ss_cold H15 falls near
       0.77.
     - quiet is a range L pin that the host holds low in range H, and the
       datasheet names the misuse. A pfet gated by range at the quiet
       diode could not carry the bias legs at ss and 0 C either, so range
       reaches the quiet cell through one pfet in its tails' supply.
     - H rows with quiet low (f0map); the misuse figures printed by f0map
       (misuse_f0_hz, misuse_peak_gain_db) and named in the datasheet

Fourth revision
---------------

The plan cut the buffer's gate charge for a shorter lead of sample and added a
band-energy detector. One reviewer hunted across the design with one-device
probes of the kit and 40 fixed mismatch seeds. Finding 24 concerns the buffer,
and findings 23 and 25 to 27 the detector (ip/detector.sp), which is simulated
from its schematic until it is drawn with the macro.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - fatal
     - Buffer units at l = 0.25 carry only 0.70 to 0.74 of their diode's
       current at out's drain voltage at ss, 0 C and 1.62 V (DIBL), which
       takes ADC settling from 0.21 LSB to about 1.5 LSB, and one small
       diode gives about 18% sigma on the whole buffer current.
     - The units keep l = 1 and shrink to w = 1, a quarter of the old gate.
       The diode is two such units at 50 nA, and the copies at out's level
       carry 0.981 to 1.005 of the diode's current per unit over the three
       corners. vbuf has 4 pF to vdd, near the new gate charge over nUT, and
       t_lead is 20 us from runs at ss_cold with leads of 20, 25 and 30 us
       (doc/design_notes.rst).
     - settle (adc_settling), follower (buffer_settling), sync
       (sync_settling), syncsupply (sync_current, sync_current_corners),
       fault gated_on_vbuf
   * - 23
     - fatal
     - With watch high, no tone and the lowest level, the rectified offset is
       a first-order term. A 0.42/5 pair has sigma(Vos) near 5.8 mV and a
       5 nA nfet copy is 7.7% off, against the lowest level's rectified mean
       of about 8 mV, so most parts would detect in silence.
     - The signed current is formed once, at one node, and a servo copies
       each rectified half at 1/100 onto 9.1 pF on the pair's second gate, so
       it nulls the pair's, the mirror's and stage 2's offsets together. It
       is held at vraw, vref's level ahead of its filter, while watch is low
       or at code 0, because 9.1 pF on vref itself lowered f0 by 3%.
     - detsilence (detect_false_mismatch, 30 fixed mismatch samples at tt),
       detnoise (detect_false), fault open_servo
   * - 25
     - serious
     - A 4/12 rectifier mirror passes 0.63 of the signal at 250 Hz and 0.01
       at 15 kHz, and a quiescent sink at low drain voltage stands 91 to
       193 pA in silence against 146 pA of the lowest level's signal.
     - A class-AB rectifier holds the signed node within a few nUT with two
       halves that idle near 26 pA, each into a near-minimum diode, with no
       quiescent sinks. One branch reads within 0.2% from 250 Hz to 15 kHz at
       every corner (rectifier testbench, doc/design_notes.rst).
     - rectifier, detthreshold (detect_threshold at L2, L8 and H15)
   * - 26
     - minor
     - A change of range, quiet or from code 0 with watch high moves vo2 off
       its DC for up to 50 ms, above the lowest level.
     - The servo follows vo2's slow moves with its corner under 25 Hz, and
       the datasheet gives each change's blanking time.
     - detblanking (detect_blanking)
   * - 27
     - minor
     - Binary legs alone give thresholds of 0 to 3 units, so level 00 would
       detect at once, and the thresholds must be derived through the tanh.
     - An always-on base leg of two units plus legs of two and four units
       behind the level switches, each with a hysteresis leg of half its size
       that is switched with it and off while detect is high. The nominal
       thresholds are 25, 50, 75 and 100 mVpp at out.
     - detthreshold (detect_threshold at all four levels), detlatency
       (detect_latency, detect_release)

Fifth revision
--------------

The plan centred the detector's thresholds, drew the detector and the khaki_band
macro with its views, and set a budget for the sign-off's run time. One
reviewer read the built project, the plan and the draft lock files and worked
the faults below by hand from the files' figures. Finding 28 is answered with
the detector's drawing and finding 31 with the macro's.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 28
     - serious
     - Once the channel simulates the extracted detector, open_servo.patch,
       which edits only ip/detector.sp and has no build line, no longer
       reaches the simulation, and a Makefile without the detector in its
       block list leaves a clean clone with no detector GDS.
     - The patch is to edit the detector's layout script as well and rebuild
       its GDS, and the detector joins the block list, both with the
       detector's drawing. Until then the detector is simulated from its
       schematic, so the schematic patch still reaches every run.
     - fault open_servo (detect_false_mismatch), which patches
       ip/detector.sp and layout/detector.tcl and rebuilds the detector's
       GDS; BLOCKS in the Makefile lists the detector
   * - 29
     - serious
     - wide_offset_sink takes a code-independent current off idac, which
       cancels in every step of dac_steps, so it would go uncaught in
       bias_dac's configuration.
     - wide_offset_sink stays on f0_accuracy in the channel's configuration,
       where it is caught and moves the model's f0. short_dac_leg, which
       moves the steps, moved to dac_steps.
     - faults wide_offset_sink (f0_accuracy) and short_dac_leg (dac_steps)
   * - 30
     - serious
     - Centring the thresholds by finer threshold units makes one unit 1/9
       of level 0's sink and 1/36 of level 3's, so a unit left out of the
       drawing moves a centred threshold by under 0.01 or not at all, and the
       shared diode feeds the tail too.
     - The thresholds are centred through the pair's tail. The bracketing
       testbench read ten units at 1.08 to 1.10 of the nominal at tt, so the
       tail has eleven units (9.2 nA). The threshold units keep 0.21 nA, the
       1:2:3:4 levels and hysteresis at half of each level.
     - detthreshold (detect_threshold), detlatency (detect_latency), trip
       (detector_threshold, signoff/detector.toml) and its layout fault
       short_threshold_leg, which draws the base leg with one of its two
       units
   * - 31
     - serious
     - With the macro drawn, about 70 fF of wire on vo2 uses up
       f0_accuracy's margin at ss_cold H15, and a channel configuration that
       lists the leaf blocks sees no wire between them.
     - vo2's added wire is held under 20 fF and the channel's configuration
       lists the macro alone once it is drawn.
     - signoff/khaki_band.toml lists the macro, whose flat extraction every
       channel row simulates; `make extracted` prints the added wiring
       (17.46 fF on vo2); macro_noise (signoff/khaki_band_macro.toml) and its
       layout fault unjoined_vo2
   * - 32
     - serious
     - KLU takes about a fifth off the transients at best, splitting a
       testbench saves wall time and not the sum, and a shorter detnoise
       record would weaken detect_false, so the run time cannot be halved
       by solver options.
     - The budget has two steps: CI under 40 minutes on 8 cores, and every
       testbench run and fault summed under 13,000 s as the goal. The ADC no
       longer samples through the channel testbench's settling, KLU runs in
       the transients where it keeps the figures, the quiet map has its own
       testbench, faults aim at shorter testbenches, and the configurations
       run side by side. The run time of every testbench and fault is
       tabled from each whole run.
     - ci_time in signoff/pending, doc/runtimes.md (make runtimes)

Found on the built channel
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 33
     - serious
     - Quiet high: stage 1's forward loop read 51 to 54 deg, under 60, as
       its 38-unit vo1 bank lengthened tau_H.
     - Two quiet feedback stacks, and C1, C2 and bank of 40, 4 and 28 units.
     - stability, quiet cases
