.. ------------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------------------

Design review
=============

The architecture was reviewed twice by reading and hand calculation, with no
simulation, before the first circuit was written (sections 1 and 2). The
first cut was then reviewed by running it beyond the corners of CI
(section 3), and the changed plan was reviewed once more by a reviewer with
its own netlist (section 4). The signed-off landing (section 5) and the
landing with every analog block drawn (section 6) were read and run beyond
CI. The plan of the fourth-order channel was reviewed by a reviewer who had
only the specification and the plan, with small decks of its own
(section 7). Each finding is kept with its failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. Each figure names its run and its netlist.

1. First review
---------------

The findings of the first review are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 0, tt: unselected MF gates over the pocket put 3 to 8 pF in C_ab,
       f0 fell to 47 to 70 MHz and rose with the code.
     - Blocks f0_top, f0_ratio, f0_monotonic
     - Small MF units (W=18 L=0.35), CF most of C_ab, an unselected unit's
       source tied to vdd so it is fully off.
     - ac bench at every corner. Core block run prints C_ab at codes 0 and 5
       (1.09 and 1.03 pF at tt).
   * - 2
     - Selected gate capacitance barely grows with width in moderate
       inversion, ratio 1.01 to 1.26.
     - Blocks f0_ratio
     - Tuning by the gm_f ratio at fixed current.
     - ac bench (f0_ratio 1.44 at tt, 1.39 at ff_cold). Core block run prints
       gm_f (5.1 and 2.4 mS at tt).
   * - 3
     - C_b of 1.1 to 1.3 pF cut the ratio to 1.23 and f0 at ss_hot to 85 MHz.
     - Blocks f0_ratio, f0_top
     - Small units, switch gates never held at vss, C_b budgeted at 0.5 pF.
     - Core block run prints C_b (0.33 pF at tt). ac bench.
   * - 4
     - Code 0: MF's harmonic referred to its own 42 uA gave 3.1 to 4.2% THD.
     - Blocks thd_top
     - MF current raised to 300 uA, harmonics budgeted at the output.
     - thd bench, codes 0 and 5, every corner (2.94% worst, ff_cold).
   * - 5
     - Code 0, tt: the supply budget summed to 26.5 dB, and switch gates held
       at vss put 178 fF from a and b to vss.
     - Blocks supply_rejection
     - Switch gates driven between vdd and a, ties to vdd, a source stage
       identical to the output mirror, nodes a, b and CF over the pocket or
       n-well.
     - psrr bench at every corner, still open (27.7 to 31.3 dB). Core block
       run prints each node's admittance to vss. The extracted run comes
       with the core layout.
   * - 6
     - Startup deck: two biquads on one vdd read 2.84 mW.
     - Blocks power
     - Power from a 0 V sense source in the IP's own vdd branch, own iref for
       the load and the source stage.
     - startup bench, power_mw (1.85 mW at tt).
   * - 7
     - ss_cold: the copy's VSD differed from MP's, 15 to 20 uA into the next
       section.
     - Costs margin
     - Copy cascoded, DC error held to 9 uA (see case 2 of the second
       review).
     - ac bench prints out_dc_ua, judged by the project row output_dc.
   * - 8
     - A 1% band about zero never closes after a 20 uA step, and a failed
       measure kept its old value.
     - Can block stability
     - settle_ns measured about the final value, and no figure is printed
       from a failed measure.
     - step bench. The fault undamped_core (a patch that draws MP five times
       too long) makes settle_ns fail at every corner.
   * - 9
     - ss_cold: VSG of MP is 1.25 to 1.3 V, V(a) 0.33 to 0.38 V.
     - Costs margin
     - Headroom table corrected, sinks on a and out left plain.
     - startup bench prints VDS minus VDSAT of every biased analog device at
       codes 0 and 5 at every corner (MOS capacitors, switches and logic
       are left out). Since then the margins bench prints them at the
       corners of CI and at eight crossings (the crossing record, section 2).
   * - 10
     - A slip in a drawn block's schematic moves no simulated figure.
     - Test coverage
     - The two circuit faults go into blocks that stay schematic.
     - Faults cancel_sink_double (output mirror, caught by output_dc at
       every corner) and bias_reference_width (reference diode twice wide,
       gm_p 2.12 to 1.44 mS in the core block run at tt, caught by f0_top
       at four of five corners). The bias-ratio slip first planned was
       replaced by the reference diode, which moves every sink.
   * - 11
     - iref at -20% lowers f0 by about 13%.
     - Datasheet only
     - No change. The datasheet states f0 against iref.
     - `make iref-sweep` (record Band against reference current,
       2026-12-24, extracted core, tt): iref at -20% lowers f0 by 14.0% at
       code 0 and 11.4% at code 5.

2. Second review
----------------

The cases of the second review that held for the plan are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 0, tt: the overlaps of the sinks on a and out couple a supply
       tone into nbias, and every sink turns it into current. The budget
       counted only the signal nodes.
     - Blocks supply_rejection
     - About 20 pF of NMOS capacitance on nbias, 1.5 pF on ncasc, and the
       copy cascode line bypassed to vdd. Start-up stays at 0.44 to 0.58 us.
     - psrr and startup benches at every corner.
   * - 2
     - A copy cascode with its gate on a leaves the copy in triode at ss_cold,
       and no row read the output's DC.
     - Costs margin
     - The cascode gate is the vdd-referenced pcasc line of the bias block.
       The output DC current is printed and held to 9 uA.
     - ac bench, project row output_dc. Still open at ss_hot, code 5
       (16.5 uA), where MP nears triode.
   * - 3
     - The first switch inverter had its NMOS source at vss inside the p-well
       tied to a, which forward-biases the junction.
     - Costs current and supply rejection
     - The first inverter's NMOS sits in the grounded substrate (body on
       vss). Only devices whose terminals never go below a are in the pocket.
     - Schematic body connections. The core layout and its LVS check the
       well.
   * - 4
     - MP's headroom depends on opposite N and P shifts, which no locked
       corner applies.
     - Can block function
     - Not made yet. The skewed corners at code 5 join the crossing runs.
     - Listed open in signoff/pending (crossings).

3. Review of the first cut
--------------------------

The first cut was read as netlists and waveforms and run at more conditions
than CI runs. The cases that fell short are listed in the table below, each
with its fix and the run that covers it. Figures marked schematic come from
`signoff sim --schematic` runs of 2026-12-24 at the corners named, and those
marked extracted from the whole run quoted in README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - MP leaves saturation when hot at 1.62 V, code 5. At fs, 1.62 V, 85 C
       MP kept -0.056 V of VDS - VDSAT and the ncasc line's PMOS -0.11 V,
       the ac bench found no peak at code 5 and 69.8 uA of output DC. At
       ss_hot the gain was 4.1 dB off and the output DC 16.5 uA.
     - Blocks function, output_dc
     - MP W=120 L=1 (higher VSG), MF units of W=10 with band 1 of two units,
       a 60 uA current step into node a while band 1 is selected, and an
       ncasc line on a replica of node a with a gate line of its own. Every
       biased device keeps at least 0.070 V at the corners of CI and the
       crossings, the least being MP at fs_hot, code 4 (schematic margins
       bench, crossing run of 2026-12-24).
     - margins bench with the row saturation_margin (at least 50 mV) in
       `make margins` and `make crossings`, ac bench (function) and dc bench
       (output_dc) at every corner in CI.
   * - 2
     - Supply rejection 2 to 3.5 dB short, and 8.9 to 10 dB with the tone
       on the IP's own supply alone. The locked figure relied on about
       19 dB of cancellation against a source stage that was a replica.
     - Blocks supply_rejection
     - The source stage is now a preceding identical section at the same
       code, which follows the IP's sizes. The paths to vss were measured
       one at a time (a sink, cancel sink, b stack, bias ripple), and the b
       stack is the largest residual. The a sink was made smaller than the
       cancel sink so that their currents cancel at f0.
     - psrr bench (psrr_db, locked row, and psrr_ip_db, stretch row
       supply_rejection_ip) at every corner in CI, and at the crossings.
       The datasheet states both figures with their conditions.
   * - 3
     - Three of six bands nearly coincide, steps 1.9, 2.8, 4.4, 7.9 and
       17.2% at tt.
     - Costs function
     - MF1 to MF6 hold 2, 2, 3, 4, 6 and 16 units of W=10 L=0.35, and
       band 1 is separated from band 2 by the current step. Steps 5.3 to
       8.7% at tt and 4.95% worst at ff_cold (extracted core, whole run of
       2026-12-24).
     - ac bench, stretch row band_step (at least 5%).
   * - 4
     - f0 spread 1.49% against a budget of 0.6%.
     - Costs margin
     - One mismatch run for each device group with that group's mismatch
       removed showed the 4 um^2 reference diode as 1.45% of the 1.49%,
       the sinks 0.20%, MP with its copy 0.24% and the source stage's
       replica 0.19%. MF, switches, CF and C_a showed none. The reference
       became W=8 L=2 and the sinks 10 and 12 fingers of W=10 L=2, for
       0.63% on the schematic and 0.84% with the extracted core (30
       samples, tt, whole run of 2026-12-24).
     - mismatch bench, row f0_spread.
   * - 5
     - THD margin of 2% at ff_cold (2.94% against 3%).
     - Costs margin
     - Checked after every change above that moved MF's or MP's current
       density. 2.82% at ff_cold (extracted core, whole run) and 2.84% at
       ff, 1.62 V, 85 C (crossing run), both of 2026-12-24.
     - thd bench at every corner in CI, and at the crossings.
   * - 6
     - A band change from code 0 to code 5 sends a 94 uA peak into the next
       section, and no figure showed it.
     - Datasheet only
     - No change. The step bench prints the peak excursion about the new
       value as code_peak_ua, 90.5 uA at tt on the first cut's schematic
       and 158 uA with the current step and the larger CF (extracted core,
       whole run of 2026-12-24).
     - step bench, stated in the datasheet.

4. Review of the changed plan
-----------------------------

The change of architecture (band 1 current step, MP W=120 L=1, the new band
plan and ncasc line, and the preceding section as the bench's source) was
reviewed by a reviewer who had no part in it and was given only the
specification and the changed plan. It built its own netlist from the plan's
sizes, ran 30 combinations of process, temperature and supply, and reported
the findings below. The review ran while the changed core was being drawn,
and its findings were taken into the runs before the drawn core was merged.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply rejection comes from the arrangement. One section alone gave
       24.6 to 28.2 dB on the first cut's core, the tone on the IP's own
       supply 8 to 11 dB, and two identical preceding sections 25.5 to
       29.3 dB. The locked figure relies on the supply currents of two
       adjacent sections cancelling through (1 + H_bp).
     - Blocks supply_rejection outside this arrangement
     - No change in this release. The bench keeps the arrangement of a strip
       whose sections share vdd, and psrr_ip_db is printed beside the locked
       figure with its own stretch row. The datasheet states all the
       figures with their conditions. An IP that meets 30 dB on its own is
       open work, listed in signoff/pending.
     - psrr bench, rows supply_rejection and supply_rejection_ip.
   * - 2
     - The ncasc line's replica diode runs at three times MP's current
       density and its W=0.6 diode tracks the W=10.5 cascode poorly. In the
       reviewer's netlist the b sink left saturation at sf, 1.62 V.
     - Could block function and output_dc at sf
     - Checked in the project's netlist, where narrow PMOS devices have a
       lower threshold. The replica sits 23 mV above node a at fs_hot, and
       the b sink keeps 0.071 V at sf_cold, the least of every device and
       corner (schematic margins bench). No change.
     - margins bench (row saturation_margin) and dc bench (output_dc) at
       the crossings.
   * - 3
     - MP's headroom is worst at code 4 (MF2, two units without the current
       step), not code 5.
     - Costs margin
     - The margins bench now runs codes 0, 4 and 5. MP keeps 0.074 V at
       fs_hot, code 4 (schematic).
     - margins bench at every corner and crossing.
   * - 4
     - Q of code 5 below 1.5 at 18 of 30 corners.
     - Stretch row only
     - No change. Printed as unmet with its best figure.
     - ac bench, stretch row q_low.
   * - 5
     - THD shown only at ff_cold, code 0. The reviewer's netlist gave 3.04%
       at code 0, sf, 1.62 V.
     - Can block thd_top
     - THD is run at both codes at every locked corner and at every
       crossing, sf included.
     - thd bench in CI and in the crossing runs.
   * - 6
     - The copy stays saturated only with a short cascode (L=0.15). At
       L=0.5 or more it enters triode.
     - Costs output DC
     - The copy cascode is W=100 L=0.15 and is stated in the datasheet.
       Its margin is printed by the margins bench.
     - margins bench, ac bench (output_dc).

The reviewer found sound the corner naming (fs is slow NMOS and fast PMOS
in this kit), the a sink's headroom at ss, 1.62 V, -20 C (0.105 V), the
switch drop (5.6 to 7.5 mV), the current step's off-state leakage (51 pA)
and its matching (about 0.3% of the code 4 to 5 step), the step's share of
output noise at code 5 (6.1%), band changes through every code with a 2 ns
break-before-make gap (settled in 20 to 50 ns), start-up with fast and slow
supply ramps at four corners, and power (1.65 mW at tt in its netlist).

5. Review of the signed-off landing
-----------------------------------

The landing that first read SIGNOFF PASS was read as netlists, layout and
waveforms and run beyond CI. Its four findings are listed below with their
fixes and the runs that cover them. Figures marked extracted come from the
whole run of 2026-12-24 (`.ci/run` in a fresh clone), in which the core, the
bias block and the output mirror are simulated from their extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply rejection is a property of the strip, not of the section. One
       section driven by a current source gave 25.5 to 33.6 dB with nothing
       else at in and 26.8 to 37.7 dB with 50 fF to vss (landing's netlist).
     - New binding project row supply_rejection_alone
     - The row judges one section with 50 fF from in to vss and again to
       vdd. Three attempts at a balance that tracks over the corners
       (matched sinks, L=1 mirrors, both) reached at best 27.7 dB, so no
       change was taken into the circuit and no change of architecture
       needed a review. The row is missed at 22.96 dB (ss_cold, extracted)
       and stands in signoff/pending with its attempts' records.
     - psrr bench at every corner of CI (psrr_alone_db twice,
       psrr_ideal_db as a record) and at the eight crossings (crossing
       record, section 1; least 20.17 dB at sf_cold, extracted, crossing
       run of 2026-12-24), design notes section 7, and the attempt
       records of supply_rejection_alone.
   * - 2
     - An integrator cannot tell what a source may present at in.
     - Missing information
     - `make psrr-sources` runs one section at tt and at the worst corner
       of the new row with 0 to 200 fF to vss and to vdd, and with an
       identical preceding section on a quiet supply, into the record
       Supply rejection against the source. The datasheet states the rule
       for the source (section 6.1).
     - psrr_sources bench, doc/sweep_sources.py and its tests.
   * - 3
     - THD was given without its split, though it is almost all second
       harmonic.
     - Missing information
     - The datasheet gives HD2 and HD3 beside THD against amplitude: 2.82%
       and 0.076% at ff_cold, code 0 (extracted).
     - thd bench's Fourier table at every corner of CI.
   * - 4
     - The pending row core:spec:core_f0 was given as a tool fault, though
       signoff holds a row of kind analog to the schematic until every cell
       that its bench instantiates has a layout.
     - Wrong record
     - The bias block and the output mirror are drawn (layout/bias.py and
       layout/outmirror.py), with their own configurations, and both
       layouts are listed in core.toml and biquad.toml. core_f0 is met on
       the extracted blocks (111.8 MHz at ss_hot) and has left
       signoff/pending.
     - signoff/core.toml, signoff/bias.toml and signoff/outmirror.toml in
       every run of CI.

6. Review of the drawn landing's supply rejection
-------------------------------------------------

The landing with every analog block drawn was read as netlists, layout,
benches and records, and run beyond CI. Its six findings are listed below
with their fixes and the runs that cover them. Figures marked extracted come
from the whole run of 2026-12-25 (`make test`, core, bias block and output
mirror extracted, top-level wire loads in place) and from the crossing run of
2026-12-25 (`make crossings`, same netlists).

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The row supply_rejection_alone listed three attempts as out of
       reach while design notes section 7.4 showed a way to meet it.
     - Wrong record
     - The change of 7.4 was taken into the circuit as attempt 4 and
       carried further: every sink gate filtered, the a sink matched to the
       cancel sink with a PMOS source into a, and a trim of both parts at
       out (design notes, section 9). The row is met at every corner of
       CI, least 31.86 dB at ff_cold (extracted), so the out_of_reach list
       and the pending line are gone.
     - psrr bench in every run of CI; the record Supply rejection alone,
       attempt 4.
   * - 2
     - A MOS filter resistor with its gate on vdd couples the supply into
       the line that it filters.
     - Design risk
     - The resistor is a W=2 L=0.5 nfet with its gate on vdd, and each line
       holds about 6 pF, so its 8 fF of gate is 0.13% of the line. The row
       was judged with the kit's devices in place. A W=0.42 L=0.5 resistor
       (1 fF of gate) read 0.5 dB better but 100 kOhm at ss_cold, which
       broke start-up; a pfet with its gate on vss has no overdrive at the
       nbias level. The resistance is 1.6 to 17.5 kOhm over the corners of
       CI and 26.8 kOhm at fs_cold (margins bench, schematic), against
       the line capacitor's 0.2 kOhm at f0.
     - margins bench (filter_kohm) at every corner and crossing in
       `make margins` and `make crossings`; startup bench in CI.
   * - 3
     - The crossings are the row's worst place.
     - Missing run
     - The change was run at the eight crossings. The worse of the two
       sources reads 30.42 dB at least (sf_cold, extracted), in place of
       20.17 dB, so no crossing misses the row and no project line is
       needed (design notes, section 9.6). No binding row misses at any
       crossing.
     - `make crossings` (crossing record, section 1).
   * - 4
     - A balance of two paths must hold under mismatch.
     - Missing row
     - New project row supply_rejection_alone_mismatch: ten fixed-seed
       samples at tt and at ff_cold, every kit device varied, every sample
       judged. Least 31.55 dB (ff_cold, sample 6, extracted), 0.31 dB under
       the nominal figure.
     - psrr bench with samples in every run of CI.
   * - 5
     - The wires between the drawn blocks carried no load once their
       estimates went with the blocks' schematics.
     - Model gap
     - The top level carries estimated loads to vss on every net that joins
       the drawn blocks: 10 fF on in, 20 fF on out, 40 fF on nbias, 15 fF
       on ncasc and pcasc, 5 fF on each select line. The trim was set with
       them in place, and its tolerance to more load at out is given in
       design notes section 9.7.
     - Every analog bench in CI; psrr bench with out_extra set.
   * - 6
     - Three scripts each parsed signoff's results table.
     - Maintenance
     - One reader and one list-table writer (doc/signoff_table.py) serve
       the crossing record, the crossing summary and the results table,
       with their own tests. A ragged or separator-less table now fails in
       all three.
     - tests/test_signoff_table.py and the three scripts' tests in CI.

7. Review of the channel's plan
-------------------------------

The plan of the fourth-order channel (two sections on one code bus, a
reference pin each, a balance capacitor from mid to vss, the output mirror
at 13/12, benches of four sections, and a planted fault on the code bus)
was reviewed by reading, hand calculation and small decks of the reviewer's
own, before the channel's benches were run at every corner. Its findings are
listed below with their fixes and the runs that cover them. Figures marked
extracted come from the whole run of 2026-12-25 (`make test` and `signoff run signoff/channel.toml`, core, bias
block and output mirror extracted in all four sections), from single-bench
`signoff sim` runs of 2026-12-25 named with their corner, and from the
channel's crossing run of 2026-12-25 (`make channel-crossings`).

.. list-table::
   :header-rows: 1
   :widths: 4 26 12 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - THD of two sections: the second section's 2.80% (ff_cold) and the
       first's harmonic through |H(2 f0)| could add to 2.9 to 4.1%.
     - Blocks thd_top
     - None needed. The channel's own THD is below the section's, 2.87%
       at code 0 and 1.94% at code 5 at worst (ff_cold, extracted), and
       2.44% at ss_cold (`signoff sim`).
     - thd bench of the channel at four corners, rows thd_top and
       thd_bottom.
   * - 2
     - Band change of the channel, second section driven by the first's
       ringing: 86 to 97 ns against 100 ns, 99 to 117 ns with the
       preceding section switching too.
     - Costs margin
     - The fixture switches the preceding, channel and load sections
       together, the worst case named. The channel settles in 80.2 ns at
       worst (ss_hot, extracted) and 67.5 ns at ss_cold (`signoff sim`),
       and the row holds the section's stated 100 ns.
     - step bench of the channel, row band_change.
   * - 3
     - The balance capacitor's margin after the 13/12 change, with the MIM
       at its high and low values and wire on mid.
     - Costs margin
     - The capacitor was swept before the change and measured again after
       it with the section's wire loads on mid. The corners of CI carry the
       kit's high and low capacitor values at ss and ff. Least 31.06 dB
       (ss_cold, extracted) and 31.02 dB over the crossings (sf_cold).
     - psrr bench of the channel at every corner, row supply_rejection;
       `make channel-crossings`.
   * - 4
     - The vdd case of the sweep stayed at 32.8 dB at three corners, while
       the balance term alone moves 2.8 dB with f0.
     - Costs margin
     - The bench puts the tone at each corner's own measured f0, and all
       five corners are judged. The flat figure is measured and its cause
       was not isolated (design notes, section 10.4).
     - psrr bench of the channel at every corner.
   * - 5
     - A narrow window about each code's f0 that accepts a maximum at its
       edge passes the code-order fault at a ratio of up to 1.11.
     - Test coverage
     - One fixed window of 50 to 250 MHz at every corner, and f0 is a
       zero of the slope, so a maximum at the window's edge gives no
       figure and the row fails. The fault reads 0.997 at tt.
     - select bench, row band_select, fault second_code_order.
   * - 6
     - If the response is referred to the preceding section's input, the
       ac bench measures a sixth-order chain.
     - Test definition
     - None needed. The bench's current enters the channel's own input;
       the preceding section's output sits there as source impedance, and
       its own input is not driven. The fixture states the codes of the
       preceding and load sections (both on the bus).
     - benches/channel/fixture.spice; datasheet section 11.2.
   * - 7
     - The copy's 13th finger adds about 53 fF of gate to node a and moves
       every row of the section.
     - Costs margin
     - Every row of the section was run again. The top-band f0 fell from
       108.1 to 107.4 MHz (ss_hot, extracted).
     - Whole run of the section's configuration.
   * - 8
     - The row f0_monotonic (0.1%) cannot fail alone, because bands
       already asks for 1% steps.
     - Test coverage
     - None. The row repeats the section's locked row, so the two
       configurations read alike.
     - ac bench of the channel.
   * - 9
     - The balance capacitor and the 13/12 mirror have no planted fault.
     - Test coverage
     - New fault balance_on_vdd (the capacitor tied to vdd), caught by
       supply_rejection (29.2 dB at ss_hot and less elsewhere). A
       cancel sink that does not follow the copy is the slip of the
       section's fault cancel_sink_double, rebased onto 13 fingers.
     - Faults of both configurations in every whole run.
   * - 10
     - Leaving ss_cold out of the transient rows leaves the channel's own
       worst corner unshown.
     - Test coverage
     - ss_cold was run once. It is the slowest corner of start-up (0.82
       us against 0.72 us at ss_hot, `signoff sim`), so the start-up row
       now runs at all five corners. THD and band change read lower at
       ss_cold, as their rows' reasons state.
     - startup bench at every corner.
   * - 11
     - Noise from 4kT gamma gm alone leaves out the bias line and the
       correlation of the sinks.
     - Datasheet only
     - The channel's model bench prints .noise on the transistors beside
       the model, at every corner.
     - Model bench of the channel; datasheet section 11.5.

