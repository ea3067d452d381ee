.. ----------------------------------------------------------------------------
.. design_review.rst : second review of the plan, cases and rules
.. ----------------------------------------------------------------------------

================================
Second design review of the plan
================================

The second review of the plan raised four cases against the read path, the
wordline timing and the read assist. Nothing was simulated for the review, and
the figures below are estimates built on the numbers of the plan. Each case
was checked against the plan as written (yertime architecture, sections 1.1,
1.2, 3 and 4), and all four hold. None of the parts concerned is built yet.
Each case is therefore recorded as a rule that the part must follow when it is
built. The rules apply to SKY130 and SG13G2 alike, because each cell is drawn
once from kit-neutral sources.


1 Split measured without the array loads
========================================

1.1 Failing case
----------------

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

1.2 Rule
--------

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

1.3 Parts and state
-------------------

The rule is carried by the read_path bench and the demo_rw bench. Neither is
built yet. The case is listed among the open items of sign-off (yertime
architecture, section 6.2) under the row sram_sky130:spec:split_min.


2 Wordlines open after the clock falls
======================================

2.1 Failing case
----------------

wl_en is clk delayed by the lead (yertime architecture, section 1.1). Both
edges are delayed, so wl_en falls one lead after clk, which is about three
fan-out-of-4 stages or 165 to 210 ps. Precharge starts at the fall of
clk, and no hold time is stated for the row select.

A write of row 0 leaves one bitline of each written pair at 0 V. If the row
select moves to row 15 at the fall of clk, WL<15> is asserted for about the
lead time while that bitline is still low. The cell of row 15 can then be
written with the data of row 0. A long read discharges a bitline far enough to
cause the same upset.

2.2 Rule
--------

Only the rise of wl_en is delayed. wl_en is the AND of clk and the delayed
clk, so it falls one gate after clk and the wordlines follow through their
drivers. The lead must still match the SAE driver within ±10 ps with this gate
in place (yertime architecture, section 3.3). The bitline precharge is enabled
after the wordlines have fallen rather than at the fall of clk.

A hold time of row<15:0> after the fall of clk is stated in the datasheet. It
covers the fall of the slowest wordline at the slowest corner. The demo_rw
bench changes the row select at that hold time after each falling edge of
clk, and not later. Its pattern writes row 0 and accesses row 15 in the next
cycle, with complementary data on the same columns.

2.3 Parts and state
-------------------

The rule is carried by replica_timing (wl_en and the precharge enable) and by
the demo_rw bench. Neither is built yet. The case is listed among the open
items of sign-off under the row sram_sky130:spec:pattern_errors.


3 A long write discharges the replica bitline
=============================================

3.1 Failing case
----------------

RBL is precharged in the low phase of clk (yertime architecture, section 1.1).
In a write, clk is high and RWL stays low, so RBL floats with 16 cells on it.
These are the k replica cells, which hold 0 on the RBL side, and 16 − k load
cells (yertime architecture, section 1.2).

With 1 nA of leakage per cell at 125 C and 20 fF on RBL, the SAE driver
threshold on SG13G2 is reached after a fall of 0.6 V. This takes 12 fC at
16 nA, or about 0.75 µs. On SKY130 the fall is about 0.9 V and takes about
1.1 µs at the same leakage. A write whose high phase lasts longer, from a slow
clock or a clock stopped high, fires SAE. The sense amps then resolve the
bitlines being written, and the output latches load the write data. This
breaks the rule that dout holds through a write (yertime architecture,
section 4).

3.2 Rule
--------

The RBL precharge is on except in the access phase of a read. It is off only
while clk is high and we is low. The precharge device is gated by RWL, which
is clk AND NOT we, so that RBL is released as the replica cells turn on. The
demo_rw pattern contains one write in which clk stays high for at least 2 µs,
and dout must hold through it at all five corners.

3.3 Parts and state
-------------------

The rule is carried by replica_timing and by the demo_rw bench. Neither is
built yet. The case is listed among the open items of sign-off under the row
v0.1-sky130:cell:replica_timing.


4 Wordline underdrive weakens writes and the split
==================================================

4.1 Failing case
----------------

The underdrive option of wl_driver (yertime architecture, section 1.2) is
judged only by the SNM gain that the snm_assist bench prints (yertime
architecture, section 4). The plan does not limit the underdrive to reads, so
it lowers WL in writes as well. If a gain of 30 mV needs about 100 mV of
underdrive, as the second review estimates, the write trip falls by an amount
of the same order. A cell kept by the sizing search with 300 mV of write
margin (250 mV plus 20%, yertime architecture, section 3.1) can then drop
below the limit of 250 mV, most likely at sf_cold. The write_margin bench does
not show this, because it holds WL at VDD.

In a read with RWL at full level, the replica cells draw more current than the
underdriven main cells. SAE then fires before the main bitlines have reached
their planned split, and the split shrinks.

4.2 Rule
--------

Underdrive is applied in reads only. A single enable, asserted in a read with
the assist on, selects the lowered level in all wordline drivers and in the
RWL driver. The RWL driver is a copy of wl_driver, so RWL reaches the same
level as WL. Writes see WL at VDD, as in the write_margin bench, and the snm
and snm_assist benches keep their definitions.

With the assist on, the read_path split must meet split_min and split_max at
the 15 corner and supply points. The demo_rw bench must meet pattern_errors at
tt and sf_cold and access_time at tt. These are 15 runs of 4 s and two runs of
120 s, or 300 core-seconds per kit, to be added to the run count of yertime
architecture, section 6.3.

4.3 Parts and state
-------------------

The rule is carried by wl_driver, by replica_timing (the RWL driver) and by
the read_path and demo_rw benches with the assist on. None of these is built
yet. The case is listed among the open items of sign-off under the row
v0.1-sky130:stretch:wordline_underdrive.


5 Summary
=========

The following table lists each case with the parts that carry its rule and
the open-items row under which it is listed.

+------+-----------------------------------+------------------------------------------+----------------+
| Case | Parts                             | Open-items row                           | State          |
+======+===================================+==========================================+================+
| 1    | read_path, demo_rw                | sram_sky130:spec:split_min               | not built yet  |
+------+-----------------------------------+------------------------------------------+----------------+
| 2    | replica_timing, demo_rw           | sram_sky130:spec:pattern_errors          | not built yet  |
+------+-----------------------------------+------------------------------------------+----------------+
| 3    | replica_timing, demo_rw           | v0.1-sky130:cell:replica_timing          | not built yet  |
+------+-----------------------------------+------------------------------------------+----------------+
| 4    | wl_driver, replica_timing,        | v0.1-sky130:stretch:wordline_underdrive  | not built yet  |
|      | read_path, demo_rw                |                                          |                |
+------+-----------------------------------+------------------------------------------+----------------+
