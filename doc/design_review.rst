.. ----------------------------------------------------------------------------
.. design_review.rst : findings of the plan and their state
.. ----------------------------------------------------------------------------

===================
Design review table
===================


1 Findings
==========

The following table lists the sixteen findings raised against the plan, with
findings 1 to 9 from Design review of the plan, 10 to 13 from Second review of
the plan and 14 to 16 from Review of the changed plan, and two findings of the
project's own runs, 17 and 18, which the bit slice's bench slice_rw raised. Each row gives the
failing case, its severity, the fix that the plan now carries, the test or run
that covers it and its state. Section numbers in the Fix column are those of
yertime architecture. For an open finding the test or run is the one that the
part must pass when it is built, and the state names the part and the row of
the open items (yertime architecture, section 6.2) that holds it.

.. list-table::
   :header-rows: 1
   :widths: 12 20 11 22 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1 SAE driver delay overfills the split window
     - read_path at tt with WL and RWL rising together turned a 132 mV split
       at the RBL threshold into 1,047 mV at SAE on SKY130.
     - A specification row fails at every k.
     - RWL leads the wordlines by a lead delay drawn from the stages of the
       SAE driver (sections 1.1 and 3.3).
     - read_path rows split_min and split_max at the 15 corner and supply
       points. Before replica_timing is drawn, the schematic shows
       t_SAE − t_lead within ±10 ps at fs_hot and sf_cold.
     - Open. replica_timing is not built (v0.1-sky130:cell:replica_timing).
       The fo4 bench gives 98.0 ps a fan-out-of-4 stage at tt after
       extraction (Timing, SKY130), above the 55 to 70 ps of the failing
       case, so the lead delay must be matched on extracted stages.
   * - 2 Doubled replica count cannot fail split_min
     - replica_double_k with the split centred at 134 mV left about 67 mV at
       tt and 60 mV at 0.9 VDD, so split_min still passed.
     - A gate cannot catch its fault.
     - yertime.sizing.replica keeps a design whose split with k clears the
       window by the Monte Carlo spread and whose split with 2k falls below
       60 mV at one point or more. k is read from the sizes table by layout
       and schematic alike. If no design meets both, the centre is kept and
       the fault is listed as a miss (section 3.3).
     - The split with k and with 2k at the 15 points. The fault
       replica_double_k must fail spec:split_min.
     - Open. The replica column and the fault are not built
       (v0.1-sky130:fault:replica_double_k).
   * - 3 CI budget does not close on two cores
     - ``make test`` on two cores needed 21 minutes for the read_path and
       demo_rw runs alone, and came near 85 minutes with the slower SG13G2
       models.
     - CI misses its time limit.
     - The runs of each kit are counted and capped on one core (read_path
       4 s, sa_offset 4 s, bitcell benches 2 s, demo_rw 100 s on SKY130 and
       200 s on SG13G2). The split rows draw 10 mismatch samples at each of
       the 15 points. A fault's build remakes only the cells its patch
       touches (section 6.3).
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone, recorded by each
       issue that adds runs. It printed 51 s at commit 73baf38 (section 2
       below).
     - Handled for the bitcell benches (section 2 below). Open for the
       sense-amp, read-path and demo-array benches
       (sram_sky130:spec:sa_offset_sigma, sram_sky130:spec:split_min,
       v0.1-sky130:cell:demo_array).
   * - 4 NMOS column mux cannot pass the read split
     - read_path at ss and 1.62 V left the sense-amp node at 1.620 V, and the
       split at SAE was near zero.
     - A specification row fails at a corner.
     - column_mux is a transmission gate. Its PMOS passes the read swing and
       its NMOS passes the write zero (section 1.2).
     - read_path at ss_hot and 1.62 V (row split_min). The write_path bench
       through the mux (row write_time, 570.4 ps at worst against 800 ps,
       Column cells datasheet).
     - Handled in the cell: column_mux is drawn as a transmission gate and
       passes DRC, LVS and pex, and write_time is met through it. In the
       extracted bit_slice, slice_rw reads and writes both columns through
       it with 0 wrong samples of 23 at tt, ss_hot and ff_cold, with SAE at
       a split of 100.8 mV to 118.6 mV (Bit slice datasheet, section 5.1).
       The split rows through it are open until read_path is built
       (sram_sky130:spec:split_min).
   * - 5 Dummy column grounds every wordline
     - demo_array with a dummy cell whose wordline is tied to ground, used in
       the dummy columns, joined WL<0..15> to VSS.
     - LVS fails and every read fails.
     - dummy_row_cell ties its wordline to ground and sits on the bitlines of
       a column. dummy_column_cell passes the wordline through and ties both
       bitlines to VDD. The wordlines of the replica column are separate from
       the main ones (section 1.2).
     - LVS of dummy_row_cell, dummy_column_cell and tiled_array in the
       sign-off run (216 devices and 14 ports match in tiled_array). The
       extraction tests of tests/test_array.py find the wordline of
       dummy_row_cell on VSS and the bitlines of dummy_column_cell on VDD.
       LVS of demo_array and replica_timing, and demo_rw row pattern_errors,
       follow with those parts.
     - Handled for the dummy cells, tiled_array and bit_slice, whose LVS
       matches with the wordlines of its two dummy rows on VSS and whose
       array passes the edge_dummies check on its top and bottom edges (the
       fault edge_dummies_missing_slice is caught). Open for demo_array and
       replica_timing (v0.1-sky130:cell:demo_array,
       v0.1-sky130:cell:replica_timing).
   * - 6 Write margin measured from the metastable point
     - write_margin with WL, BL and BLB at VDD started at Q = QB = 0.849 V,
       and the flip appeared at BL = 0.667 V for any cell.
     - A specification row passes every cell.
     - Each bench sets the storage state with .nodeset or a write. A figure
       is printed only if the first point holds that state (high node above
       0.8 VDD) and the last point holds the opposite one. The same applies
       to the sense amp and the latches (section 4).
     - The tests of section 3 below, run by ``make test``. The .nodeset of the snm
       and write_margin benches.
     - Handled for the snm and write_margin benches (section 3 below), for
       the precharge and write_path benches (each cell of the column starts
       from a checked state) and for replica_current (the bitcell must hold
       Q = 0), for latch_hold (both latches must hold their loaded state
       first) and for sa_offset and sa_resolve (no figure when a node strays
       before SAE or the latch does not resolve).
   * - 7 SAE fires in write cycles
     - demo_rw writing word A and then reading it fired SAE on the write, so
       the read did not move dout and access_ns was lost.
     - A read returns stale data and loses its access time.
     - RWL is clk AND NOT we, so writes fire neither RWL nor SAE. Consecutive
       reads of a bit return complementary data, and dout must hold through a
       write of complementary data (sections 1.1 and 4).
     - demo_rw rows pattern_errors and access_time.
     - Open. replica_timing and demo_array are not built
       (v0.1-sky130:cell:replica_timing, v0.1-sky130:cell:demo_array).
   * - 8 Guard-ring check flags clean cells
     - The guard_ring check run on a clean copy flagged matched_pair and
       current_mirror, so the fault guard_ring_missing failed without its
       patch.
     - A gate cannot catch its fault.
     - sense_amp has a p-tap ring around its NMOS devices and an n-tap ring
       around its PMOS devices. The check takes the list of cells that must
       be ringed (sections 1.2 and 7).
     - The guard_ring check takes its list of ringed cells (matched_pair and
       current_mirror today) and runs on each in ``make checks``, which
       ``make test`` calls. tests/test_checks.py holds the clean cells, the
       sense-amp case with both ring types, and a ring with a 5 nm gap, a ring
       of the wrong type and a ring that misses one device, which must fail.
       The faults guard_ring_missing (the ring of current_mirror removed) and
       guard_ring_missing_sense_amp (the P-tap ring of sense_amp removed) are
       caught by the check in the sign-off run.
     - Handled for matched_pair, current_mirror and sense_amp, whose P-tap
       ring holds its NMOS devices and whose N-tap ring holds its PMOS
       devices.
   * - 9 Bitcell search cannot finish within a session
     - Six sizes on the 5 nm grid at 15 points of 2.4 s each came to
       41 core-hours with only four values per size.
     - The sizing search misses its time limit.
     - The search moves access width, pull-down width and pull-up length in
       steps of 10 nm to 20 nm. It loops the candidates inside one ngspice
       process, screens at the two worst points and confirms a short list
       (section 3.1).
     - ``taskset -c 0,1 python -m yertime.sizing --kit sky130`` took 377 s
       on two cores (section 2 below).
       tests/test_sizing.py::test_grid_keeps_the_kit_rules holds the steps.
     - Handled.
   * - 10 Split rows measured without the array loads
     - read_path with replica_timing and one bit_slice runs the SAE driver
       33 to 42 ps fast and moves the split by 130 to 340 mV against the
       array.
     - A specification row is judged on the wrong loads.
     - read_path carries the extracted wl_driver and the loads that
       demo_array puts on wl_en, WL and SAE (section 4). The rule is given
       in section 4.1 below.
     - read_path rows split_min and split_max. demo_rw prints the split of
       rows 0 and 15, which must agree with read_path within 20 mV.
     - Open. replica_timing and demo_array are not built
       (sram_sky130:spec:split_min).
   * - 11 Wordlines stay on after clk falls
     - wl_en delayed on both edges stayed high for the lead after clk fell,
       and a row change at that edge wrote the data of row 0 into row 15.
     - A write corrupts another row.
     - Only the rise of wl_en is delayed. The precharge waits for the
       wordlines and SAE. A row hold time after the fall of clk is stated and
       used by demo_rw (section 1.1). The rule is given in section 4.2 below.
     - demo_rw writes row 0 and accesses row 15 in the next cycle with
       complementary data, with the rows changed at the hold time (row
       pattern_errors).
     - Open. replica_timing and demo_array are not built
       (sram_sky130:spec:pattern_errors). wl_driver is a NAND2 and an
       inverter with no delay element, and the wl_rise bench prints the fall
       from wl_en at VDD/2 to the far end of WL at 10% of VDD: 256.8 ps at
       worst (ss_hot, 1.62 V, Wordline driver datasheet), the wordline's
       part of the row hold time.
   * - 12 A long write lets the floating RBL fire SAE
     - RBL floated through a write with clk high, and leakage at 125 C
       discharged its 20 fF by 0.6 V in about 0.75 µs, which fired SAE.
     - A long write corrupts dout.
     - The RBL precharge is gated by RWL, so it is on except in a read
       (section 1.1). The rule is given in section 4.3 below.
     - demo_rw holds clk high for 2 µs in one write, and dout must hold
       through it at the five corners.
     - Open. replica_timing is not built (v0.1-sky130:cell:replica_timing).
   * - 13 Wordline underdrive judged only by its SNM gain
     - Underdrive in every access lowered the write trip by about the
       underdrive, and an RWL at full level ran the replica ahead of the
       weakened cells.
     - The assist can break writes and shrink the split.
     - Underdrive is applied in reads only, on WL and RWL alike (section
       1.1). The rule is given in section 4.4 below.
     - read_path with the assist on at the 15 points, held to split_min and
       split_max. demo_rw once with the assist on, at sf_cold. snm_assist
       row assist_snm_gain.
     - Open. The assist of wl_driver is not built
       (v0.1-sky130:stretch:wordline_underdrive).
   * - 14 Precharge turns on while SAE is still high
     - A read of 0 with pre_b the NOR of clk and wl_en pulled the low input
       of the enabled latch to 1.63 V at sf_cold, and dout ended high at
       ff_cold.
     - Reads return wrong data at two corners.
     - pre_b is asserted only once clk, wl_en and SAE are all low, and the
       output latch closes before SAE falls (section 1.1).
     - demo_rw reads of 0 at sf_cold (1.62 V) and ff_cold (1.98 V) among its
       five corners (row pattern_errors). The precharge bench (row
       precharge_restore).
     - Open. The precharge cell and its row precharge_restore are met
       (268.2 ps at worst against 500 ps), but pre_b comes from
       replica_timing, which is not built (v0.1-sky130:cell:replica_timing).
       dout_latch takes the sense-amp outputs only while SAE is high and
       holds dout through the reset and every write (row latch_errors, 0 at
       15 points, Output latch datasheet). The bench slice_rw asserts pre_b
       only after the wordline and SAE have fallen, its post refuses a run
       that does not, and it samples dout after SAE falls and after each
       write: 0 wrong samples of 23 at tt, ss_hot and ff_cold on the
       extracted bit_slice (row slice_errors).
   * - 15 The demo_rw cap cannot be met on SG13G2
     - The 32-cycle pattern took 90 s at ss_hot on SKY130 without parasitics,
       which puts the slowest SG13G2 corner near 180 s against a cap of 90 s.
     - A bench run misses its cap, and CI its time limit.
     - The cap is set from a measured run of the extracted array at the
       slowest SG13G2 corner before the pattern rows are added, and stands
       at 100 s on SKY130 and 200 s on SG13G2. The deck sets an explicit
       maximum step. demo_rw has one run with the assist on, at sf_cold. A
       trimmed demo_array is used where the whole one misses the cap
       (section 6.3).
     - A timed run of the extracted demo_array on one core at the slowest
       SG13G2 corner. ``taskset -c 0,1 bash .ci/run`` on a clean clone.
     - Open. demo_array is not built (v0.1-sky130:cell:demo_array,
       v0.2-sg13g2:cell:demo_array).
   * - 16 The edge rows of the demo array have no dummies
     - demo_array with dummy columns only left rows 0 and 15 on the edge of
       the array, so the edge_dummies check flagged the clean array.
     - A check flags a clean cell, so ``make test`` fails.
     - A dummy row is placed below row 0 and above row 15. The RBL stack
       carries the same two cells (18 cells for 16 rows), so that C_RBL still
       matches C_BL (section 1.2).
     - The edge_dummies check on every built tiled array in ``make checks``,
       today tiled_array, whose clean layout passes. The fault
       edge_dummies_missing (the right dummy column removed) is caught by the
       check in the sign-off run. The same check on demo_array follows with
       that part.
     - Handled for tiled_array. Open for demo_array and its RBL stack
       (v0.1-sky130:cell:demo_array).

   * - 17 The output latch takes write data
     - In a write with SAE low, the isolation devices of the first sense amp
       passed the pulled-down sense line to OUT or OUTB, and the enable-free
       NAND latch loaded it. latch_hold with write-throughs gave
       held_errors = 20 at tt (commit 04ac440).
     - Every write can corrupt dout.
     - dout_latch gates its inputs with SAE (OAI21 gates and an SAE
       inverter), and the StrongARM sense amp holds both outputs at VDD
       while SAE is low.
     - latch_hold with write-throughs (row latch_errors, 0 at 15 points,
       latch_delay 166.82 ps at worst). slice_rw samples dout after each
       write that follows a read (row slice_errors).
     - Handled.
   * - 18 The isolation sense amp cannot read a real column
     - slice_rw with SAE at a 100 mV split on SBL and SBLB: the latch nodes
       of the first sense amp, which followed the sense lines through two
       0.84 µm isolation devices, stood 5 mV to 14 mV apart when the sense
       lines stood 220 mV to 340 mV apart, and every read returned the held
       data (13 wrong samples of 23 at tt, ss_hot and ff_cold on the
       schematic, commit 850cf48). The precharge left SBL at 1.584 V after
       5.35 ns at ss_hot on the extracted slice (commit d11a16a).
     - Every read of complementary data fails.
     - The sense amp is a StrongARM latch with its input pair on the sense
       lines and reset devices on its outputs and inner nodes (Sense
       amplifier datasheet, section 1).
     - slice_rw on the extracted bit_slice (row slice_errors, 0 wrong
       samples of 23 at tt, ss_hot and ff_cold, commit e9fb754), with
       sa_offset_sigma 9.83 mV, sa_offset_bound −37.82 mV to 21.17 mV and
       sa_resolve 225.25 ps at worst on the extracted sense amp.
     - Handled for the slice. The split rows follow with read_path
       (sram_sky130:spec:split_min).

2 Run times
===========

The following table gives the two run times that findings 3 and 9 rely on.
Each was measured on the project's machine with the command shown.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Run
     - Command
     - Time
   * - bitcell sizing search
     - ``taskset -c 0,1 python -m yertime.sizing --kit sky130``
     - 377 s (Bitcell sizing on SKY130, section 8)
   * - CI on a clean clone
     - ``taskset -c 0,1 bash .ci/run``
     - 51 s at commit 73baf38, 63 s at commit 1fbde10, 157 s at commit
       df103c5, 354 s at commit 018a739, 555 s at commit 56c50d2, 536 s
       at commit 4ec626d and 575 s at commit d1dc73f, each as printed by
       .ci/run ("CI time")

The CI runs used a clean clone with an empty HOME, first of commit 73baf38
("Tile schematic generator takes the net names from the tile layout"), then
of commit 1fbde10 ("Datasheets state the trace names and the closed-lobe rule
of the measures"), where pytest ran 261 tests in 24 s. Other jobs ran on the
machine during the second run. The third run, after the primitives, the
array edges and both own checks, ran 670 tests in 88 s and the sign-off of
eight cells with three faults. The run at 56c50d2, after the column cells,
the output latch, the wordline driver, the replica cell and the sense amp,
ran 1000 tests in 227 s and the sign-off of 17 cells with five faults, well
inside the 60 minutes of CI. The run at d1dc73f, after the bit slice with its
StrongARM sense amp and its output latch with SAE, ran 1172 tests in 210 s,
the sign-off of 18 cells with the slice_rw bench at three corners, and six
faults. At that commit
the sign-off runs the bitcell benches snm and write_margin, DRC and LVS of the
bitcell and its tile, and the fault poly_spacing. The CI limit is 60 minutes
(yertime architecture, section 6.3). The benches of the sense amp, the read
path and the demo array will take most of it, so finding 3 stays open for
them.


3 Tests of finding 6
====================

The butterfly and write-trip measures refuse a sweep whose first point does
not show the state set by .nodeset (high node at 0.8 VDD or more, low node at
0.2 VDD or less), or whose last point does not show the opposite state. The
following tests carry the case.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Test
     - Case
   * - tests/test_measure_write.py::test_metastable_start
     - A write sweep started at Q = QB = 0.47 VDD must fail.
   * - tests/test_measure_write.py::test_never_flips
     - A write sweep whose cell never flips must fail.
   * - tests/test_measure_write.py::test_state_thresholds
     - States just inside and just past 0.8 VDD and 0.2 VDD, at the first and
       the last point.
   * - tests/test_measure_butterfly.py::test_metastable_start
     - A butterfly sweep whose forced node starts at 0.5 V must fail.
   * - tests/test_measure_butterfly.py::test_response_starting_midway
     - A butterfly curve that does not start from a held state must fail.
   * - tests/test_measure_butterfly.py::test_never_flips
     - A butterfly whose curve never flips must fail.
   * - tests/test_measure_butterfly.py::test_state_thresholds
     - Held states just inside and just past 0.8 VDD and 0.2 VDD on either
       curve.
   * - tests/test_measure_cli.py::test_failure
     - The post script prints no figure and exits with status 1.

The write_margin bench sets Q to VDD and QB to 0 with .nodeset. The snm bench
sets the unforced node of each of its four cells to VDD in the same way.


4 Rules of findings 10 to 13
============================

Second review of the plan raised four cases against the read path, the
wordline timing and the read assist. Nothing was simulated for it, and its
figures are estimates built on the numbers of the plan. The plan now carries
each fix (yertime architecture, sections 1.1, 4 and 6.3). None of the parts
concerned is built yet, so each case is recorded here as a rule that the part
must follow when it is built. The plan changed again with findings 14 to 16
(yertime architecture, sections 1.1, 1.2, 4 and 6.3), and the rules below
follow the plan as it stands now. The rules apply to SKY130 and SG13G2 alike,
because each cell is drawn once from kit-neutral sources.


4.1 Finding 10, split measured without the array loads
------------------------------------------------------

4.1.1 Failing case
~~~~~~~~~~~~~~~~~~

The read_path bench holds replica_timing and one bit_slice (yertime
architecture, section 4). In demo_array, wl_en drives 16 wordline drivers,
each WL spans eight columns and the dummy columns, and SAE drives four bit
slices (yertime architecture, section 1.2). The split rows are measured with
a fraction of these loads, and k and the lead delay are chosen from the same
bench (yertime architecture, section 3.3).

The SAE driver is sized at a stage effort of 4 for four slices. With one slice
its last stage sees about a quarter of the load, and its delay drops from about
5 tau to about 2 tau. One fan-out-of-4 stage takes 55 to 70 ps, which puts tau
at 11 to 14 ps. The driver is then 33 to 42 ps faster than in the array. At a
bitline slew of 4 to 8 mV/ps the bench split falls 130 to 340 mV below the
array split, which is more than the 240 mV width of the split window.

The missing wordline driver and the light loads on wl_en and WL act the other
way, because the wordline of the bench rises earlier than in the array. The
two errors have no reason to cancel.

4.1.2 Rule
~~~~~~~~~~

The read_path bench must present the loads of demo_array to the timing nets.
It contains the extracted wl_driver of the row being read. wl_en, WL and SAE
each carry the load they have in demo_array, either as the cells themselves or
as a lean copy taken from the extraction of demo_array (the inputs of 15 more
wordline drivers, the rest of the row and the SAE inputs of three more slices,
with their wires). The run must still meet its cap of 4 s (yertime
architecture, section 6.3). The check of t_SAE − t_lead within ±10 ps
(yertime architecture, section 3.3) is made with the same loads.

The demo_rw bench prints split_mv for each read of rows 0 and 15, with the
definition used in read_path. At each of its five corners this split must lie
between 60 mV and 300 mV and must agree within 20 mV with the read_path split
at the same corner, supply and row.

4.1.3 Parts and state
~~~~~~~~~~~~~~~~~~~~~

The rule is carried by the read_path bench and the demo_rw bench. Neither is
built yet. The case is held in the open items by the row
sram_sky130:spec:split_min.


4.2 Finding 11, wordlines open after the clock falls
----------------------------------------------------

4.2.1 Failing case
~~~~~~~~~~~~~~~~~~

In the plan that Second review of the plan read, wl_en was clk delayed by the
lead. Both edges were delayed, so wl_en fell one lead after clk, which is
about three fan-out-of-4 stages or 165 to 210 ps. Precharge started at the
fall of clk, and no hold time was stated for the row select.

A write of row 0 leaves one bitline of each written pair at 0 V. If the row
select moves to row 15 at the fall of clk, WL<15> is asserted for about the
lead time while that bitline is still low. The cell of row 15 can then be
written with the data of row 0. A long read discharges a bitline far enough to
cause the same upset.

4.2.2 Rule
~~~~~~~~~~

Only the rise of wl_en is delayed. wl_en is the AND of clk and the delayed
clk, so it falls one gate after clk and the wordlines follow through their
drivers. The lead must still match the SAE driver within ±10 ps with this gate
in place (yertime architecture, section 3.3).

pre_b is asserted only once clk, wl_en and SAE are all low, as the NOR of the
three. The bitline precharge therefore waits for the wordlines and for the
sense amps. The output latch closes before SAE falls. These two rules follow
Review of the changed plan, finding 14, in which a precharge enabled by the
NOR of clk and wl_en alone pulled an input of a sense amp that was still
enabled. That review puts the precharge time left at sf_cold at 1.67 ns,
against the 500 ps limit of precharge_restore.

A hold time of row<15:0> after the fall of clk is stated in the datasheet. It
covers the fall of the slowest wordline at the slowest corner. The demo_rw
bench changes the row select at that hold time after each falling edge of
clk. Its pattern writes row 0 and accesses row 15 in the next cycle, with
complementary data on the same columns.

4.2.3 Parts and state
~~~~~~~~~~~~~~~~~~~~~

The rule is carried by replica_timing (wl_en and pre_b), by dout_latch and by
the demo_rw bench. None of these is built yet. The case is held in the open
items by the row sram_sky130:spec:pattern_errors.


4.3 Finding 12, a long write discharges the replica bitline
-----------------------------------------------------------

4.3.1 Failing case
~~~~~~~~~~~~~~~~~~

In the plan that Second review of the plan read, RBL was precharged in the low
phase of clk. In a write clk is high and RWL stays low, so RBL floated with
16 cells on it. These were the k replica cells, which hold 0 on the RBL side,
and 16 − k load cells.

With 1 nA of leakage per cell at 125 C and 20 fF on RBL, the SAE driver
threshold on SG13G2 is reached after a fall of 0.6 V. This takes 12 fC at
16 nA, or about 0.75 µs. On SKY130 the fall is about 0.9 V and takes about
1.1 µs at the same leakage. A write whose high phase lasts longer, from a slow
clock or a clock stopped high, fires SAE. The sense amps then resolve the
bitlines being written, and the output latches load the write data. This
breaks the rule that dout holds through a write (yertime architecture,
section 4).

The plan now stacks 18 cells on RBL, the two dummy rows of finding 16
included (yertime architecture, section 1.2). These add leakage and
capacitance alike. The discharge time therefore stays of the order estimated
above, and the 2 µs write of the rule still exceeds it.

4.3.2 Rule
~~~~~~~~~~

The RBL precharge is on except in the access phase of a read. Its device is
gated by RWL, which is clk AND NOT we, so RBL floats only while RWL is high
and is released as the replica cells turn on. The demo_rw pattern contains one
write in which clk stays high for 2 µs, and dout must hold through it at all
five corners. Review of the changed plan gives a split of 108 to 171 mV at
k = 8 over the 15 points with this precharge, from its schematic-level decks
of the extracted bitcell.

4.3.3 Parts and state
~~~~~~~~~~~~~~~~~~~~~

The rule is carried by replica_timing and by the demo_rw bench. Neither is
built yet. The case is held in the open items by the row
v0.1-sky130:cell:replica_timing.


4.4 Finding 13, wordline underdrive weakens writes and the split
----------------------------------------------------------------

4.4.1 Failing case
~~~~~~~~~~~~~~~~~~

The plan that Second review of the plan read judged the underdrive option of
wl_driver only by the SNM gain that the snm_assist bench prints, and did not
limit the underdrive to reads. It therefore lowered WL in writes as well.
Review of the changed plan puts the underdrive for 30 mV of SNM gain at about
0.11 V at 1.62 V, and the write trip falls by an amount of the same order. A
cell kept by the sizing search with 300 mV of write margin (250 mV plus 20%,
yertime architecture, section 3.1) can then drop below the limit of 250 mV,
most likely at sf_cold. The write_margin bench does not show this, because it
holds WL at VDD.

In a read with RWL at full level, the replica cells draw more current than the
underdriven main cells. SAE then fires before the main bitlines have reached
their planned split, and the split shrinks.

4.4.2 Rule
~~~~~~~~~~

Underdrive is applied in reads only. A single enable, asserted in a read with
the assist on, selects the lowered level in all wordline drivers and in the
RWL driver. The RWL driver and its load are copied from a WL, so RWL reaches
the same level as WL. Writes see WL at VDD, as in the write_margin bench, and
the snm and snm_assist benches keep their definitions.

With the assist on, the read_path split must meet split_min and split_max at
the 15 corner and supply points. demo_rw runs once with the assist on, at
sf_cold, and its pattern must read back without errors there. These are
15 runs of 4 s and one run at the demo_rw cap of the kit (100 s on SKY130,
200 s on SG13G2), and both are in the run count of yertime architecture,
section 6.3. One assist run of demo_rw replaced two, so that the demo_rw runs
fit their caps (Review of the changed plan, finding 15). Review of the changed
plan gives a split of 106 to 151 mV with the assist on, from its
schematic-level decks.

4.4.3 Parts and state
~~~~~~~~~~~~~~~~~~~~~

The rule is carried by wl_driver, by replica_timing (the RWL driver) and by
the read_path and demo_rw benches with the assist on. None of these is built
yet. The case is held in the open items by the row
v0.1-sky130:stretch:wordline_underdrive.
