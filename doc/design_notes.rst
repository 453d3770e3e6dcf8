.. ------------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ------------------------------------------------------------------------------

Design notes
============

Each failure met while the first cut was built is kept below with its cause
and fix. Figures come from ngspice runs of the schematic at typical unless a
corner is named. Those of section 1 come from prototype decks of the core,
which are not kept. Those of sections 2 and 3 are from `signoff sim` runs
of 2026-12-24, of the project's benches and of an operating-point probe deck
that is not kept.

1. Core
-------

1.1 Peak gain of +6 dB with a large MP
   A first MP of W=600 L=1 gave 2 to 6 dB of peak gain over the codes. The
   two-port of the core showed that MP's intrinsic gate-to-drain
   transcapacitance (about 0.3 Cox W L) subtracts from C_b in the damping
   term gm_f C_b, so a large MP removes damping. MP was cut to W=200 L=0.5,
   later W=240 L=0.6, and the rest of C_a is an NMOS capacitor in the pocket
   (gate on vdd, source, drain and body on a), which couples a only to vdd.

1.2 MP in triode at code 5
   With MF units of W=16 L=0.5 the single unit of code 5 needed VGS of 1.0 V,
   which left MP at VSD 0.13 V, so Q fell to 0.6. The units were made W=24
   L=0.35 and then W=18 L=0.35 (see 1.4), which gives MP about 0.12 V of
   margin at code 5.

1.3 Source switch degeneration
   Switch units of W=12 L=0.15 gave gm_f R_on of 0.41 at code 5, which moved
   f0 by about 16%. The unit was widened to W=36, for 0.11.

1.4 f0 ratio after the wider switches
   The degeneration had been providing part of the f0 spread. With wide
   switches and W=24 units the ratio fell to 1.34. Narrower W=18 units keep
   MF in stronger inversion and give 1.44.

1.5 Slow band change
   The second driver inverter's NMOS of W=0.84 has only vdd minus V(a) of
   gate drive and took 2.6 ns to turn band 6 off. W=1.68 gives 1.3 ns.

1.6 Gain loss with a matched copy bias
   Once the output copy ran at MP's VSD, the peak gain fell to -1.37 dB,
   because MP's output conductance damps the resonance against the large C_a.
   The earlier figure had hidden this through excess copy current. MP and the
   copy were made W=240 L=0.6 together, for -0.75 to -0.89 dB.

2. Bias and output mirror
-------------------------

2.1 Reference node above vdd
   The first bias stacked the ncasc diode over the nbias diode on iref. That
   put the iref pin at 1.76 V at tt and 1.87 V at ss_cold, above the 1.62 V
   supply, which no reference from vdd can deliver. iref now enters the nbias
   diode alone, and ncasc comes from a 10 uA branch mirrored from the pcasc
   diode into a long NMOS diode.

2.2 Output DC error from the b sink's VDS
   The new ncasc line first left 0.31 V across the sink under the b cascode,
   against 0.67 V across the cancel sink, so MP carried less current than
   the cancel sink took and 16 uA flowed out of the output. The ncasc diode
   was lengthened to L=3, which sets about 0.52 V.

2.3 Copy VSD
   The first pcasc diode (W=4 L=2) set the copy's VSD to 0.60 V, for 9 to
   20 uA of output DC current. A W=12 L=1 diode sets about 0.35 V, between
   MP's VSD at codes 0 and 5, for -4.2 to +3.4 uA at tt.

2.4 Start-up with bypass capacitors
   30 pF on nbias with 4.6 pF on ncasc took 1.43 us to settle. 20 pF and
   1.5 pF give 0.44 to 0.58 us over the corners with no loss of supply
   rejection. A bypass device of L=25 had no model bin (the largest is
   L=20), so the capacitors are split into W=30 L=12 units.

2.5 Output wire to vss
   The estimated output wire load was first taken to vss and cost about
   0.5 dB of supply rejection. The output is routed over n-well, so its wire
   load goes to vdd.

3. Open after the first cut
---------------------------

3.1 Supply rejection
   The psrr bench gives 29.2 dB at tt, 27.7 dB at ss_cold, 28.3 dB at ff_cold
   and 31.3 dB at ss_hot, against 30 dB. The core block run at tt gives
   46.7 fF from a, 44.3 fF from out and 10.5 fF from b to vss. The shares of a
   and out nearly cancel, so b, weighted about 2, and the sinks of the
   source stage and load are the largest remaining terms.

3.2 MP at ss_hot, code 5
   MP's VSD is 0.19 V at ss_hot, code 5. The peak gain there is 4.1 dB off,
   Q is 1.25 and the output DC current is 16.5 uA. Either MP's VSG or MF1's
   VGS must move by about 0.08 V.

3.3 ncasc current source
   The 10 uA PMOS source of the ncasc branch keeps only 0.04 V of margin at
   tt and leaves saturation at ss_cold, where ncasc then sags. The b cascode
   still works there, but the line is not well defined.

4. Benches
----------

4.1 Stale and missing measures
   A failed meas leaves no vector or an old one, and results of a loop are
   lost when the next analysis opens a new plot. Per-code results are stored
   in vectors of the const plot, set to zero before each code, and every
   figure is printed only where its measure succeeded.

4.2 Every vector kept
   No deck had a save statement, so ngspice kept every node and branch of
   every analysis in a deck's loop. Each deck now saves, ahead of its
   control section, the vectors that its measures and wrdata read. The
   model's decks save what they write, with v(vdd) first, because an op
   plot takes its first saved vector as its scale, and with onoise_total,
   without which .noise stops with an error. In runs of every deck before and
   after at tt (`signoff sim`, 2026-12-25, one bench at a time, on the
   extracted netlists, margins on the schematic) every printed figure and
   written file was unchanged. The
   peak memory of ngspice fell from 4.24 to 1.61 GB for psrr_sources and
   from 2.52 to 1.61 GB for psrr, and the peak of the `signoff sim` call
   fell to 1.29 GB from 1.54, 1.39 and 1.46 GB for the channel's step,
   startup and psrr_strip. The other decks stay at the memory of the loaded
   models, about 0.97 GB for the section's fixture and 1.29 GB for the
   channel's. margins reads device parameters after op, which ngspice takes
   from the circuit, so it saves v(vdd) alone. The project's tests check
   that every deck saves and that the model's decks save what they write.

5. Corners, mismatch and the drawn core
---------------------------------------

The failures below were met while the corners were closed and the core was
drawn. Figures name their runs and corners.

5.1 MP in triode when hot at 1.62 V
   At fs, 1.62 V, 85 C, code 5, MP kept -0.056 V of VDS - VDSAT. Its margin
   is about |Vtp(MP)| - VGS(MF1) - V(switch), and heat lowers |Vtp| while it
   raises MF1's overdrive. A longer MP alone (W=240 L=1) reached -0.001 V
   and lifted the gain 2.1 dB at ff_cold, and L=1.5 with added C_b cost
   7 dB of supply rejection, because the transcapacitance turns the copy's
   phase at f0. MP became W=120 L=1, band 1 two units of W=10, and a 60 uA
   current step into node a while band 1 is selected lowers MF1's VGS.
   MP then keeps about 0.1 V at fs_hot (schematic margins bench).

5.2 ncasc source in triode
   The 10 uA PMOS of the ncasc line shared the pcasc gate and left
   saturation at 1.62 V (-0.11 V at fs_hot). It now has a gate line of its
   own, and the ncasc line sits one cascode VGS above a replica of node a,
   so the sink under the b cascode runs at the cancel sink's VDS.

5.3 Spread of f0 from the reference diode
   One mismatch run for each device group, with that group's mismatch
   removed (30 samples, tt, schematic), put 1.45% of the 1.49% spread in
   the W=4 L=1 reference diode. A longer reference alone (W=8 L=2) moved
   every sink current with the change of length and lowered f0 at tt from
   171 to 140 MHz. The reference and all sinks moved to L=2 together, with
   one model bin for both, for 0.63%.

5.4 Output DC current of the extracted core
   With the core extracted, the output carried -24.8 to -17.4 uA at tt. The
   kit's models are binned by finger width, and MP drawn as fingers of
   W=10 carried 8% more than the copy's single W=240 device at the same
   bias. The copy and the cancel sink now state the drawn finger count
   (nf) of MP and of the b sink, for -4.3 to +3.0 uA at tt.

5.5 Undamped fault in the drawn core
   The fault that draws MP five times too long could not be drawn at first,
   because the layout script placed MP in a row of fixed width. The script
   now grows the row with MP, so the slip stays a one-line change of the
   script.

5.6 Supply rejection from the bench arrangement
   With a preceding identical section as the source, the supply currents of
   the two sections cancel through (1 + H_bp) at f0, with H_bp about -0.92,
   so the locked figure rose from 27.7 to 41 dB at ss_cold with no change
   of the circuit. A single section with no preceding one gave 24.6 to
   28.2 dB and two preceding sections 25.5 to 29.3 dB (schematic, first
   cut's core). The datasheet states these conditions beside the figure.

5.7 Q of the bottom band
   Least Q over the codes stays under the 1.5 of the stretch row at code 5.
   A larger C_a (two units) raised code 5's Q to 1.6 to 1.7 but put THD at
   2.9% at ff_cold, less injected current raised it but shrank the step
   from code 4 to code 5, and the final sizes give 1.34 at ss_hot on the
   schematic and 1.41 at ff_hot_lv_caphigh on the extracted core (crossing
   run). The row is printed as unmet.

5.8 MF units drawn as two fingers
   A common-centroid row of single-finger units needs adjacent pairs of one
   band on each source column, which bands of 2, 2 and 3 units cannot give
   without breaks in the diffusion. Each unit is drawn as two fingers of
   W=5 and the schematic states nf=2, which moves the unit to the next lower
   model bin. At tt on the schematic the least Q fell from 1.50 to 1.46.

5.9 Latch-up taps
   The first drawing of the changed core failed Magic's 15 um latch-up
   rules (103 and 24 places) under the long switch and tie rows. Strips of
   p-taps under the switch bus and an n-tap strip beside each tie fixed it.

5.10 Band plan
   The steps of f0 were made near even in log by the unit counts. Units of
   W=9 with counts 2, 3, 4, 6, 9 and 16 gave a least step of 4.5%. Units of
   W=10 with the same counts and strong ties left the top step at 2.5 to
   4.0% and the ratio at 1.32, and a top band of 18 units at 3.1 to 5.4%,
   because gm flattens in weak inversion at the top. With the band 1
   current step, counts 2, 2, 3, 4, 7 and 16 gave 4.3%, and 2, 2, 3, 4, 6
   and 16 gave 5.06% with a ratio of at least 1.397 (schematic, locked
   corners and crossings). On the extracted core the least step is 4.95%
   at ff_cold, so the stretch row band_step stays unmet.


6. Model, decoder and planted faults
------------------------------------

Figures in this section come from `signoff sim` runs of 2026-12-24 on the
extracted core at tt unless a corner is named.

6.1 Model noise 1.6 times low
   With the long-channel gamma of 2/3 the model gave 29.3 pA/sqrt(Hz) at f0
   against 47.8 from .noise. The kit's thermal noise model (tnoimod 1) gives
   each device's channel noise as about 2 x 4kT gm for the nfets and 1 x for
   the pfets, read from the per-device contributions of .noise. The model
   uses those, and agrees within 5% at the five corners of CI.

6.2 Model f0 high by a frozen two-port
   The real parts of the two-port rise with frequency, so elements read at
   150 MHz put the model's f0 off by more at the low codes. The bench now
   sweeps 40 to 400 MHz and reads the elements at the model's own f0, found
   by iteration. A systematic 0.4 to 0.9% high remains, which a model that
   evaluates the block data at every frequency removes (127.92 against
   127.99 MHz). The frozen form is kept because it reads as the equations.

6.3 Temperature inside one ngspice run
   `option temp=` in the control block is undone by the next `reset`, and
   each reset costs about 1.3 s on this netlist. The model bench moves the
   temperature with `alter` and no reset.

6.4 False unknowns in the power-up test
   Icarus's $isunknown on a bit picked with a loop variable returned 1 for
   defined values and gave 48 unknown outputs. The test compares each bit
   with 0 and with 1 instead.

6.5 Slack of the second corner
   With the slow and fast Liberty loaded in one OpenSTA session, the second
   corner's slack differed by up to 3 ps from that corner loaded alone. The
   flow script times each corner in its own session.

6.6 Clean and truncated router reports
   An empty router DRC report means a clean route, and so does a truncated
   one. The report parser requires its count to equal the router log's last
   count of violations.

6.7 Bias slip that fails a row
   The planned slip, the a sink's ratio halved, moves only MF's current.
   The reference diode at twice its width halves every sink current instead,
   which moves gm_p from 2.12 to 1.44 mS and gm_f of MF6 from 4.61 to
   2.53 mS, and f0_top fails at four of the five corners (65.7 MHz at
   ss_hot; ff_cold keeps 92.7 MHz).

6.8 Cost of a fault run
   `signoff run --only faults` reruns every row on the clean design before
   the faults, which is most of a whole run. Faults are therefore checked
   inside the whole run of CI, and while working each patched copy was run
   through `signoff sim` of its row's bench alone.

6.9 Two Icarus installations
   The image has Icarus 12 in /usr/bin and 13 in /usr/local/bin. A compiler
   of one with the simulator of the other fails. The logic bench calls both
   by name, so PATH must give both from one installation (CI's PATH puts
   /usr/local/bin first).


7. Supply rejection of one section
----------------------------------

Figures in this section come from the psrr bench's single-section
arrangement (a current source at in, code 0, 20 uA and 20 mV tones at f0)
on the extracted core with the schematic bias and output mirror, at the
five corners of biquad.toml, on 2026-12-24. The attempts and the splits
were run on copies of that bench's netlist with one change each, which are
not kept. The error e0 is the section's output for the supply tone
referred to its input, so 30 dB allows 0.632 uA.

7.1 Source capacitance against the budget
   Node a follows vdd by design (a/vdd is 0.96 to 0.98 at f0), so 50 fF
   from in to vss draws 2 pi f0 C v, which is 0.79 uA at tt and 0.93 uA at
   ff_cold, more than the whole budget, while 50 fF to vdd draws almost
   nothing. Both cases hold only if e0 lies near half that current with
   the opposite sign (+j 0.40 to +j 0.46 uA) and its real part stays under
   about 0.4 uA. The landing's e0 ran from -0.15 + j1.05 uA at ss_cold to
   -0.52 + j0.19 uA at ff_cold, which gives 25.4 dB at ss_cold (ideal
   source and 50 fF to vdd) and 26.8 dB at ff_cold (50 fF to vss). Node a
   sits at 0.28 V at ss_cold and 0.66 V at ff_cold, so the sinks at a and
   out run from the edge of triode to saturation over the corners, and
   their admittances move with them.

7.2 Three attempts
   A sink equal to the cancel sink (15 units) with a 2.5-unit PMOS source
   into a, so that the two sinks match at the same VDS, narrowed the
   imaginary part to +j0.02 to +j0.73 uA but left the real part at -0.31
   to -0.61 uA (least 25.1 dB, ff_cold, 50 fF to vss). Every nbias mirror
   at L=1 in place of L=2, with the same currents, kept the sinks out of
   triode at ss_cold and gave 27.7 dB at worst (ff_cold, 50 fF to vss),
   at the cost of half the gate area of the reference and sinks that the
   spread of f0 depends on. Both together gave 25.8 dB, with the real part
   at -0.73 uA at ff_cold. None reaches 30 dB, so the row stays in
   signoff/pending with the built design's best figure, and no change was
   taken into the circuit. Each attempt has its record (Supply rejection
   alone, attempts 1 to 3), which the row's out_of_reach lists.

7.3 What limits the section
   With the b sink and its cascode cut off from b at AC (a 1 H series
   inductor in the netlist), the real part of e0 fell to -0.06 to +0.34 uA
   and the ideal source gave 34.5 to 40.7 dB. The b sink branch therefore
   carries most of the real part (-0.32 to -0.49 uA) and the largest
   imaginary part (+j1.13 uA at ss_cold, where its sink sits at 0.28 V).
   A 10 uS conductance from b to vss moved e0 by -0.35 uA (real) and 10 fF
   by -j0.16 uA, so a conductance at b appears in quadrature with one at
   a. A 1 nF cap on ncasc gained 1.3 dB at ss_cold, and an L=0.5 cascode
   gained 1.5 dB at ss_cold but lost 1.1 dB at ff_cold. A section that
   meets the row needs the b sink's output admittance held small at node
   a's lowest level (0.28 V), which the present headroom does not allow.

7.4 The nbias line after drawing
   Splits on copies of the netlists of the whole run with the drawn bias
   block and output mirror (ideal resistors and capacitors, not kept)
   found a second error path: the drains of the a sink and of the cancel
   sink follow vdd, and their drain-gate capacitance puts the tone on
   the nbias line, which every sink shares. This gives the largest
   imaginary part of e0, about +j0.5 uA at tt and +j1.0 uA at ss_cold,
   where node a at 0.28 V holds those sinks at the edge of triode. A
   candidate for later work combines four changes: the gates of the a
   sink and of the cancel sink each on their own copy of nbias filtered
   to vss (about 20 kOhm and 2 pF), every nbias mirror at L=1 in place
   of L=2 at the same width, 5 pF more on ncasc, and about 5 fF from out
   to vss. On those copies it gave 30.1 to 37.6 dB at the five corners
   (least at ff_cold, 50 fF to vss), and 29.0 dB at ff_cold without the
   5 fF. That margin is too thin to count on before the filter lines are
   drawn as MOS devices, and the change moves the core, the bias block
   and the output mirror together, so it is not a recorded attempt and
   was not taken into the circuit; the row stays in signoff/pending
   while the channel, the drawn macro and the power-down mode are built,
   and the candidate is taken up after them. It was taken up before the
   channel instead, as attempt 4 (section 9).


8. Bias block and output mirror drawn
-------------------------------------

Figures in this section come from `signoff run` of signoff/bias.toml,
signoff/outmirror.toml and signoff/core.toml and from ngspice decks of one
mirror with the kit's models (not kept), on 2026-12-24.

8.1 Equal units of the nbias mirrors
   Splitting the reference diode and its copies into equal W=2 units moves
   them to another model bin than the W=10 L=2 sink fingers they feed. A
   W=120 L=2 sink then carried 349 uA at tt in place of 298 uA (336 to
   362 uA over tt, ss and ff), which costs power, MP's headroom and THD.
   The widths of the schematic (8, 8, 4 and 6 um) have no common unit of
   7 um or more, so the reference and its copy-cascode copy are drawn as
   W=8 fingers on one diffusion with a shared source, the other two copies
   at their own widths beside them, and a W=8 dummy at each end. The nbias
   line then reads 0.7474 V at tt on both the schematic and the extraction.
   Section 9 moves every nbias mirror to L=1 at the same widths, drawn in
   the same way.

8.2 Open diode ties
   A one-finger diode (xrp) had its gate bus stop short of its drain column,
   so the gate and drain stayed apart and LVS did not match. An m1 bar now
   joins the drain column to the bus.

8.3 Tap strips between capacitor rows
   The p-tap strips between the rows of bypass capacitors put contacts over
   the ring's own contacts and metal 0.12 um from the ring, which the DRC
   decks refused. The strips stop at the ring's sides and one m1 box joins
   them.

8.4 Copy against MP
   The output mirror's row first held the copy's current to half of
   output_dc's 3% (1.5%), leaving the other half to the cancel sink. The
   copy reads -0.76% at tt and -1.72% at ss_cold (extracted), where its VSD
   of about 0.43 V lies furthest from MP's. A lower pcasc would raise it,
   but the pcasc line's NMOS keeps only 75 mV of margin at sf_cold. The
   row now holds the copy alone to the whole 3% at four corners, ss_cold
   among them, and output_dc judges the copy and the cancel sink together
   on the whole filter.

8.5 Supply rejection after drawing
   With the bias block and output mirror extracted and their estimated
   wire loads gone, the single-section figure at tt moved from 30.1 dB
   (50 fF to vss) and 33.6 dB (50 fF to vdd) to 33.2 and 28.9 dB, and at
   ss_cold from 36.8 and 25.4 dB to 30.0 and 22.96 dB (whole run of
   2026-12-24). The estimated loads (20 fF from out to vdd, 10 fF from a
   to vdd and the bias lines' 15 to 40 fF) gave way to the drawn
   parasitics; section 7.4 names the path through the nbias line that the
   splits found.

8.6 Crossing record after the dc bench
   When output_dc moved to its own operating-point bench, the crossing
   runs kept their old list of benches, so the crossing record had no
   output_dc, and the first crossing run with supply_rejection_alone
   wrote no tables at all, because signoff sim exits 1 on a missed row
   and the record took any non-zero exit for a failed run. The summary
   of the crossings failed on the missing row. The crossing runs now
   include the dc bench, and a table stands at exit 1 only when it holds
   a missed row; any other exit, or no table, is still a failed run.

8.7 Time of the step bench
   A whole run on a fresh clone took 23 min 24 s against the budget of
   22 min: the step bench took 333 to 350 s a corner in the rows, and the
   fault undamped_core, which reruns it at every corner on two of the
   eight cores, took 799 s. Every run used 0.05 ns steps over 400 ns. The
   input steps now run at 0.1 ns over 250 ns (settling 19.809 and 22.718
   ns at tt, against 19.801 and 22.713; `signoff sim` of the step bench on
   the extracted blocks, 2026-12-24), and the band change keeps
   0.05 ns over 300 ns, because at 0.1 ns it read 337 ns in place of
   57 ns. At tt the bench took 148 s in place of 278 s (both beside a
   second run), and the fault still reads 176 ns for one code and no
   settling for the other.


9. Supply rejection of one section in the drawn blocks
------------------------------------------------------

The candidate of section 7.4 was taken into the core, the bias block and
the output mirror as attempt 4 (the record Supply rejection alone, attempt
4). Figures in this section come from the psrr bench's single-section
arrangement at code 0, from `signoff sim` runs of single benches on
2026-12-24 and 2026-12-25 (named with their netlist), from the whole run and
the crossing run of 2026-12-25 (extracted core, bias block and output mirror,
top-level wire loads in place), and from splits on copies of the psrr
bench's netlists with one change each, which are not kept. e0 is the
section's own error for the 20 mV tone referred to its input, as in
section 7.

9.1 Filter lines as kit devices
   With ideal 20 kOhm and 2 pF lines on the landing's extracted netlists
   and the top-level wire loads added, the candidate of 7.4 gave 30.0 dB
   at ss_cold without its 5 fF trim. A W=0.42 L=1.5 nfet with its gate on
   vdd in place of the resistor lost 0.6 dB there. The line's capacitance
   matters more than its resistance: the sink's gate-drain capacitance
   carries node a's signal onto the gate, whose impedance at f0 is the
   capacitor's, and 1 nF lines raised the peak gain at tt from 0.94 to
   0.97. Four W=20 L=10 gate capacitors (about 6 pF) are used, so the
   resistor only has to stay well above 0.2 kOhm. Filtering the b sink's
   gate too lowered the imaginary part of e0 by about 0.2 uA at every
   corner. One line shared by the a and b sinks lost about 5 dB, because
   the a sink's drain then couples into the b sink's gate.

9.2 Start-up through the filter resistors
   With W=0.42 L=0.5 resistors the startup bench read 3.06 us at ss_cold
   and 2.12 us at fs_hot against 2 us (schematic, 2026-12-25). The
   resistor sits at the nbias level with its gate on vdd, so at 1.62 V
   its overdrive is small: 16.8 kOhm at tt, 100.6 kOhm at ss_cold and
   164.7 kOhm at fs_cold (margins bench, schematic), and the sink gates
   settled with a 0.6 us time constant. A W=2 L=0.5 resistor gives 1.6 to
   17.5 kOhm over the corners of CI and 26.8 kOhm at fs_cold. The nbias
   bypass was cut from about 20 pF to about 5 pF at the same time,
   because no sink gate shares the nbias line at f0 any more (removing 75%
   of it moved the row by less than 0.1 dB on copies of the netlists).
   Start-up now reads 0.49 to 0.82 us (whole run, extracted).

9.3 Margin after drawing
   The first drawn form (three filtered sinks, 4 fF trim) read 29.62 dB at
   ff_cold with 50 fF to vdd, and 30.005 dB with the trim cut to 2 fF,
   whose ten mismatch samples fell to 29.74 dB (`signoff sim` of the psrr
   bench, extracted, 2026-12-25). e0 ran from +0.07 + j0.57 uA at ss_cold
   to -0.38 + j0.50 uA at ff_cold. A spread of 0.45 uA in the real part
   between the slow and fast cold corners leaves no capacitor trim that
   holds both.

9.4 Where the real part comes from
   On copies of those netlists, 10 uS to vss moved e0 by -0.20 uA at a,
   +0.21 uA at out and -0.22 + j0.47 uA at b, and 10 fF at b by
   -0.35 - j0.16 uA, at every corner alike. With the bias block on a
   quiet supply e0 moved by -0.37 - j1.42 uA at tt, so the ncasc and
   pcasc lines, which follow vdd by design, carry much of the error. Every
   nbias mirror widened 1.5 and 2 times at the same currents widened the
   spread of the real part (to +0.28 and -0.33 uA at twice), so the
   spread scales with the sinks' own admittance. The a sink (12.5 units)
   and the cancel sink (15 units) sit at the same VDS, and their
   admittances enter e0 with opposite signs. A 2.5-unit sink added at a
   with an ideal 50 uA source narrowed the spread to 0.35 uA and lowered
   the excess imaginary part at ss_cold and sf_cold by 0.27 uA.

9.5 Balance of the real part
   The a sink is now the cancel sink's twin (15 units), and a W=14 L=1
   PMOS on the pcasc line feeds about 44 uA (2.3 units) into a, so MF
   keeps its current. The in-phase part left over (-0.26 to -0.46 uA) is
   taken out at out by an nfet to vss (W=0.42 L=7, gate on vdd) behind a
   0.24 pF MIM, whose conductance grows from the slow to the fast corners
   as that part does (14.8 uS at tt, 14.0 uS at ss_cold and 23.3 uS at
   ff_cold, margins bench, schematic). The capacitor trim moved to
   8 fF. The row now reads 31.86 to 37.66 dB over the corners of CI,
   least at ff_cold with 50 fF to vdd, and its ten mismatch samples at tt
   and ff_cold 31.55 dB at least (whole run).

9.6 Crossings
   Over the eight crossings the worse of the two sources reads 30.42 dB
   (sf_cold, 50 fF to vdd) to 34.08 dB (ss_hot_caplow), in place of
   20.17 dB at sf_cold before the change (crossing runs of 2026-12-24 and
   2026-12-25). sf_cold keeps the least margin, because
   node a sits lowest there (0.25 V) and the excess imaginary part of the
   slow cold corners is largest. No crossing misses a binding row.

9.7 Tolerance of the trim
   The balance is set for the estimated 20 fF of wire at out. With more
   capacitance from out to vss (psrr bench with out_extra, `signoff sim`,
   extracted, 2026-12-25), the row reads 29.2 to 31.5 dB over the corners
   of CI at +10 fF (missed at ss_cold and ff_cold) and 27.2 to 29.5 dB at
   +20 fF, always with 50 fF from in to vdd. The trim therefore holds for
   about 5 fF more at out, and the drawn macro, whose extraction replaces
   the estimate, must set the 8 fF capacitor again.

9.8 Locked rows before and after
   The worst figure of every locked row over the corners of CI is given
   below, before the change (whole run of 2026-12-24) and after it (whole
   run of 2026-12-25), both extracted. No row is lost, and none moved
   across its limit at the crossings (crossing runs of the same dates).

   ================================  ==============  ==============  ===========================
   Row                               Before          After           Crossings, before / after
   ================================  ==============  ==============  ===========================
   f0_top (MHz)                      107.5           108.1           110.0 / 110.4
   f0_ratio                          1.411           1.415           1.411 / 1.412
   f0_monotonic (%)                  4.95            5.02            not taken
   f0_spread (sigma/mean)            0.0064          0.0145          not taken
   thd_top (%)                       2.82            2.80            2.84 / 2.82
   thd_bottom (%)                    1.97            1.94            1.95 / 1.92
   supply_rejection (dB)             46.5            47.4            42.6 / 45.0
   power at tt (mW)                  1.661           1.751           not taken
   function (dB from 0 dB)           0.79            1.25            not taken
   stability (ns)                    26.5            23.0            25.5 / 24.4
   startup (us)                      0.66            0.82            0.66 / 1.01
   model_agreement (%)               0.88            1.37            not taken
   ================================  ==============  ==============  ===========================

   The spread of f0 grew 2.3 times because the L=1 mirrors have half the gate
   area of L=2 ones, and the source into a adds its own mismatch to MF's
   current (the model's budget reads 1.05 to 1.27% at one sigma). The gain
   error grew from the 6 pF on the a sink's gate (section 9.1) and the
   trim network at out. Start-up is slowest at fs_cold, where the filter
   resistors reach 26.8 kOhm. The least saturation margin is 0.067 V at
   fs_hot (margins bench, schematic, crossing run of 2026-12-25), against
   0.070 V before. Of the stretch rows, band_step now reads 5.02% at
   ff_cold and is met, while q_low fell from 1.41 to 1.36 (ss_hot,
   code 5).

9.9 Noise, power and area
   Output noise at f0 and code 0 rose from 40.8 to 49.1 pA/sqrt(Hz) to
   42.7 to 52.1 pA/sqrt(Hz) over the corners (.noise, whole runs of
   2026-12-24 and 2026-12-25, extracted), because the matched sink and the
   source into a add their channel noise at a. The model, with the source
   added to its noise at a, reads 42.9 to 49.5 pA/sqrt(Hz), within 5.0%.
   The filter resistors' noise is shorted by their 6 pF at f0. The source
   into a costs about 0.09 mW at tt (1.75 mW in all). The core grew from
   8135 to 10367 um^2 with the filter capacitors, the output mirror from
   853 to 2400 um^2 with its filter and trim network, and the bias block
   shrank from 5912 to 3943 um^2 with the smaller nbias bypass.

9.10 Crossing record with only stretch misses
   Once supply_rejection_alone was met, six of the eight crossing runs
   wrote "No table" in the crossing record. signoff sim exits 0 when the
   only missed rows are stretch rows, and the record took any missed row
   at exit 0 for a failed run. A table now stands at exit 0 when its only
   misses are stretch rows, and at exit 1 only with a binding miss. The
   crossing runs also skip mismatch samples (`--samples 0`), which had
   doubled their time to 21.6 min, because the mismatch rows are judged
   at the corners of CI.

9.11 Filter resistor over the tap strip
   Widening the output mirror's filter resistor xrc from W=0.42 to W=2
   shorted nbias to vss in LVS. The resistor was centred on the filter
   bus, so its wider diffusion reached over the p-tap strip under the bus.
   It is now drawn upward from the bus level, and the block keeps its LVS
   match and zero DRC errors.

10. Fourth-order channel
------------------------

The channel (cells/channel.spice) is two sections on one code bus, the
second section's input on the first section's output (node mid). Figures
in this section come from `signoff sim` runs of single benches of
signoff/channel.toml and signoff/biquad.toml on 2026-12-25 on the extracted
core, bias block and output mirror (named with their corner), and from
sweeps on copies of the channel's psrr deck, which are not kept.

10.1 One reference pin per section
   Every sink of a section copies its own reference, and f0 moves by about
   0.66% for each 1% of iref. One channel pin with a copy inside would add
   a drawn PMOS mirror, with its own layout and configuration, whose
   mismatch detunes one section against the other. The channel therefore
   has iref1 and iref2, each 20 uA from vdd, as the section's integration
   notes already asked of a channel.

10.2 Peak gain of the channel
   The channel's peak gain in dB is close to twice the section's. With the
   copy equal to MP the section read -1.25 dB at ss_cold (code 0) and
   -1.14 dB at fs_hot (code 4), and the model of two sections in the strip
   predicted -2.55 dB at ss_cold against the channel's 2 dB. At code 0,
   where gm_f exceeds gm_p, the band-pass gain
   gm_p (C_ab + C_b) / (gm_p C_ab + gm_f C_b) is below 1, and the copy's
   ratio of 0.96 to 0.98 and the output admittance against the next input
   take the rest. The copy and the cancel sink each got a 13th finger of
   the same size, so the output carries 13/12 of MP's signal current
   (+0.70 dB), and the cancel sink still takes the copy's DC current. The
   section's worst gain error fell from 1.25 to 0.63 dB (ac, ss_cold) and
   the channel's is 0.95 dB (ac, ss_cold, code 0). Power at tt rose from
   1.751 to 1.795 mW and THD at ff_cold from 2.80 to 2.82%. The output
   mirror grew to 34.5 x 72.3 um (2493 um^2).

10.3 Trim after the output mirror change
   The sinks' and the copy's supply currents scale with the signal, but
   the fixed capacitance at out does not, so its share of the section's own
   error fell by 12/13, and the cancel sink's drain gained one column.
   With the 2 x 2 um trim the 50 fF-to-vdd case became the lower one at
   every corner (32.07 dB at ss_cold). Splits at the five corners gave
   about 0.015 uA of quadrature error per fF at out and 0.019 uA of
   in-phase error per uS, and a fit over the corners put the optimum about
   1 fF lower. The trim capacitor is now 1.9 x 1.9 um, with the
   conductance trim unchanged. supply_rejection_alone reads 32.35 dB at
   worst (ss_cold, 50 fF to vdd) against 31.86 dB before, and 31.88 dB over
   the ten mismatch samples at tt and ff_cold (ff_cold, sample 6).

10.4 Supply rejection of the channel
   The section inverts at f0 (H near -1), so in the channel the second
   section's own supply error cancels the first's as it passes through the
   second. The channel driven by an ideal current source read 64.4 dB at
   tt, but with 50 fF from in to vss only that capacitor's own term was
   left, 28.0 dB at tt (50 fF times 20 mV at 129 MHz against 20 uA), and
   with 50 fF to vdd 55.7 dB. No balance inside identical sections can
   survive that cancellation. A MIM capacitor from mid to vss adds a term
   that passes through the second section alone, with the opposite sign to
   the source capacitor's, and sets the channel's own error near minus half
   of it. The sweep below was made before the change of section 10.2.

   ===========  ==================  ==================  ==================
   Balance      tt, vss / vdd       ff_cold, vss / vdd  ss_hot, vss / vdd
   ===========  ==================  ==================  ==================
   2.0 x 2.0    29.9 / 41.2 dB      28.2 / 41.1 dB      31.6 / 41.5 dB
   2.5 x 2.5    31.0 / 38.0 dB      29.1 / 38.0 dB      33.1 / 38.2 dB
   3.0 x 3.0    32.6 / 35.2 dB      30.4 / 35.2 dB      35.2 / 35.4 dB
   3.5 x 3.5    35.0 / 32.8 dB      32.1 / 32.8 dB      38.4 / 32.9 dB
   4.0 x 4.0    38.8 / 30.7 dB      34.7 / 30.7 dB      44.8 / 30.8 dB
   ===========  ==================  ==================  ==================

   3.5 x 3.5 um (26.8 fF at typical) balances ff_cold, the corner of the
   highest f0. After the change of section 10.2 it reads 35.0 / 32.8 dB at
   tt, 32.3 / 32.8 dB at ff_cold and 38.5 / 33.0 dB at ss_hot. The vdd
   case reads 32.8 to 33.0 dB at all three corners, while the balance
   term alone, jwC against the signal, would move by 2.8 dB with f0. Each
   deck puts the tone at its own measured f0, so the remainder of the two
   sections' own errors must move against it, but that was not isolated.
   With an identical section before it on the same vdd the
   channel reads 65.6 dB at tt. The fault balance_on_vdd (the capacitor tied
   to vdd) reads 29.2 dB at ss_hot, the corner of the lowest f0, and less
   elsewhere.

10.5 Staggered tuning
   With the second section one code lower than the first (stagger bench,
   tt, after the change of section 10.2), the -3 dB width of codes 1 to 5
   grew by at most 0.6 MHz (38.7 to 39.4 MHz against 38.4 to 38.9 MHz)
   and the peak gain moved by at most 0.19 dB. The bands' steps of 5 to 9%
   are small against a -3 dB width of about 30% of f0, so the stagger does
   not flatten the passband enough to earn a mode of its own, and the
   datasheet keeps it as a record.

10.6 Time of the channel's benches
   The first whole run of the channel's configuration took 10.4 min, 491 s
   of it in the rows, against a budget of about 6 min beside the section's
   15 min. One run of each bench at tt had taken ac 39 s, select 14 s, dc
   13 s, psrr 66 s, thd 285 s, step 275 s, startup 99 s and model 31 s on
   one thread. The record with an identical section before the channel
   moved to a bench of its own (psrr_strip), which the whole run leaves
   out, THD runs over 24 periods in place of 40 (2.867% at ff_cold either
   way, because the input has no DC part and only the resonance rings in),
   and start-up over 4.5 us in place of 6 us (0.722 us at ss_hot either
   way). The band change keeps the section's 300 ns with its tail from
   250 ns. A tail from 170 ns read 74.9 ns at ss_hot in place of 80.2 ns,
   because the output still creeps near the 0.2 uA band after 100 ns. The
   channel's whole run then took 5.9 min (rows 322 s, faults 29 s).
   `.ci/run` on a fresh clone with an empty HOME took 20 min 47 s on 8
   cores (channel rows 318 s and faults 30 s), against 26 min.

10.7 Channel at the crossings
   The channel's short benches (ac, select, dc, psrr) ran once at the eight
   crossings (`make channel-crossings`, 2026-12-25, extracted blocks) and
   met every row that they feed. The least figures were a peak gain 1.27
   dB from 0 dB, supply rejection 31.02 dB and an output DC error of
   -7.31 uA, all at sf_cold, and a top-band f0 of 110.4 MHz at
   ff_hot_lv_caphigh. Start-up of the channel is slowest at ss_cold (0.82
   us), so its row runs at all five corners, while THD and band change read
   lower at ss_cold than at their rows' worst corners.

10.8 Parallel runs of one bench
   `signoff sim` empties build/signoff/CONFIG.sim.BENCH at its start, so two
   runs of the same bench at different corners started together in one tree
   left only the last corner's folder, and the others' logs were gone. Runs
   of one bench at several corners now go into one call (--corner with a
   list), or into separate worktrees or --out folders.

11. The section as one macro
----------------------------

layout/biquad.py places the drawn bias block (mirrored), output mirror and
core, and the kit's cells of cells/decoder.spice in a row under the core,
and joins them by straight wires. Figures in this section come from
`signoff run signoff/macro.toml --only drc,lvs,lef`, from `signoff sim`
runs of single benches of signoff/biquad.toml and signoff/channel.toml on
2026-12-25 on the extracted macro (named with their corner and the trim in
the layout), and from the whole run of 2026-12-25 with the macro listed.

11.1 Ports inside the blocks
   The blocks labelled their nets where they lay: nbias on a resistor's
   column in the middle of the output mirror and the core, ncasc on the
   core's cascode gate bus, out on a track inside the output mirror. A wire
   from the macro would have had to drop through the blocks' third and
   fourth metal. Each block script now brings its ports to its own edge and
   labels them there: the core on met3 at its left edge (vdd, a from CF's
   bottom plate, nbias, ncasc), the bias block on met4 from its met3 risers
   and vdd on met3, the output mirror on met2 at its top (a, vdd, pcasc),
   bottom (nbias) and right (out). The macro then only extends them. Each
   block kept DRC and LVS clean in its own configuration.

11.2 vdd port of the core next to CF
   The core's vdd port first rose from the n-well ring at x = 0.505 um, so
   its via's met3 pad ended 1.25 um from CF's capm. Magic's full rules ask
   1.34 um from capm to unrelated met3 (capm.11), and the KLayout deck did
   not flag it. The via moved 0.4 um to the left on a met2 stub.

11.3 Corners of the macro's ring
   The substrate ring was first four tap strips, each with its met1 inset
   by 0.06 um, which left 0.12 um gaps of met1 at the corners, flagged by
   both decks (m1.2). The ring's met1 is now one piece.

11.4 Decoder from kit cells
   The decoder is the six cells of cells/decoder.spice placed by the script,
   each under the core's sel port that it drives, so that its output rises
   on met2 straight into the port; a cell whose output pin is on its right
   is mirrored (and3b_1). Tap cells stand at both ends and in the wide gaps.
   Each pin is reached by an mcon and a via1 at a point chosen from the
   kit's LEF (a table in the script), so that the met2 risers of one cell
   keep 0.14 um apart and their met1 clears the rails; and3b_1's B pin lies
   against the supply rail, so its via sits 0.3 um below its mcon. The
   first drawn row passed both DRC decks, and LVS of the macro matched 134
   devices. The stock
   flow's routed block was not used: its netlist has buffers on the ports,
   fill, taps and a power grid that the Yosys netlist lacks, so LVS, `make
   check-decoder` and the code6 fault would all have had to move to it.

11.5 LEF pins
   `lef write` after `port makeall` gave the vss pin as one piece of the
   met4 strap between two via stacks (3.7 um of 198.7 um), because Magic
   takes the paint under the label. Pin-purpose boxes over the whole strap
   and over each signal wire's last micrometre at the edge now set the
   pins; a signal pin is written as its whole met2 wire.

11.6 Wire loads and the output trim
   Against the blocks' own extractions, the macro's adds about 11 fF at in,
   8 fF at out and 28 fF at iref, where the top level had estimated 10,
   20 and 40 fF. The estimates are gone from cells/biquad.spice, because
   LVS of the macro refuses ideal capacitors. With 12 fF less at out, the
   psrr bench with the 1.9 um trim read 30.76 dB at ff_cold with 50 fF to
   vss (34.35 dB to vdd), against 32.35 dB worst before (`signoff sim`,
   five corners). One attempt, a sweep of the trim's side, read at the
   worse of ff_cold to vss and ss_cold to vdd: 31.88 dB at 2.4 um (ff_cold,
   vss), 31.40 dB at 2.8 um and 30.04 dB at 3.2 um (both ss_cold, vdd). The
   two cross near 2.5 um, which is now drawn: 32.16 dB at worst (ff_cold,
   vss) and 32.44 dB at ss_cold to vdd, and 31.57 dB over the ten mismatch
   samples (whole run). The channel's balance capacitor was left at 3.5 um:
   its row reads 31.07 dB at ss_cold against 31.06 dB before.

11.7 Time on the macro's netlist
   The channel's ac bench at tt took 37.8 s with the blocks listed and
   37.5 s with the macro, run side by side on one thread each (`signoff
   sim`, 2026-12-25): the macro's flat netlist, 414 transistors and 401
   capacitors, replaces the blocks' netlists and the decoder's kit
   subcircuits at about the same size. The whole run (`make test`, every
   configuration and the pytest tests) took 22.8 min on 8 cores, with
   other work on the machine; the section's rows took 565 s and its faults
   341 s, the channel's 357 s and 34 s.

11.8 What the benches simulate
   In the whole run, 126 run folders of the section's, the channel's and
   the macro's configurations hold a netlist (cells.spice) whose biquad is
   the one that Magic extracted from the macro, none of their decks defines
   biquad itself, and the model benches' own decks include only signoff's
   netlist, the fixture and cells/channel.spice. The other two folders
   (logic, flow) hold no analog cell. `signoff sim` of a channel bench no
   longer prints "Schematic of decoder". The four planted faults of the
   section were caught through the macro: output_dc read -325 uA
   (cancel_sink_double), f0_top 65.5 MHz (bias_reference_width), the step
   bench printed no settling at three corners (undamped_core) and the
   logic bench 8 failures (code6).

11.9 Crossings on the macro
   The section's crossing run and the channel's of 2026-12-25 on the macro
   met every binding row that they feed. The least one-section supply
   rejection is 31.02 dB at sf_cold (30.80 dB on the blocks), the channel's
   30.99 dB at sf_cold (31.02 dB), and the channel's peak gain 1.27 dB from
   0 dB. The section's band change, which no row of the section judges,
   settled in 90.2 ns at sf_hot against 72 ns at worst on the blocks; it
   stays within the 100 ns of the datasheet, and the channel's row, which
   judges it at its corners, reads 74.3 ns at worst.
