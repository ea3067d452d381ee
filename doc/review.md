# Review table

## 1 Findings of the design review

The following table names each finding of the design review of the plan (Design review of the plan, sections 1 to 9), the test or run that shows it handled, and its state. A finding whose part is not built yet stays open, and the part is listed in signoff/pending.

| Finding | Test or run | State |
|---------|-------------|-------|
| 1 SAE driver delay overfills the split window | replica_timing with the lead delay, and the ±10 ps check of t_SAE − t_lead at fs_hot and sf_cold | open, replica_timing is not built |
| 2 Doubled replica count cannot fail split_min | yertime.sizing.replica and the fault replica_double_k | open, replica_timing and the fault are not built |
| 3 CI budget on two cores | `taskset -c 0,1 bash .ci/run` on a clean clone, time in section 2 | handled for the bitcell benches, open for the benches not built |
| 4 NMOS column mux cannot pass the read split | column_mux as a transmission gate, read_path at ss_hot and 1.62 V | open, column_mux is not built |
| 5 Dummy column grounds every wordline | dummy_row_cell and dummy_column_cell, LVS of demo_array | open, the dummy cells are not built |
| 6 Write margin measured from the metastable point | state checks of yertime.measure, the .nodeset of the snm and write_margin benches | handled, see section 3 |
| 7 SAE fires in write cycles | RWL as clk AND NOT we, demo_rw with complementary reads | open, replica_timing and demo_array are not built |
| 8 Guard-ring check flags clean cells | guard_ring check with its list of ringed cells, fault guard_ring_missing | open, the check is not written |
| 9 Bitcell search cannot finish within a session | `python -m yertime.sizing --kit sky130` on two cores, time in section 2 | handled |

## 2 Run times

The following table gives the run times that the review asks for. Each was measured on this project's machine with the command shown.

| Run | Command | Time |
|-----|---------|------|
| bitcell sizing search | `taskset -c 0,1 python -m yertime.sizing --kit sky130` | 377 s (Bitcell sizing search, section 8) |
| CI on a clean clone | `taskset -c 0,1 bash .ci/run` | 69 s (section 4) |

## 3 Finding 6

The butterfly and write-trip measures refuse a sweep whose first point does not show the state set by .nodeset (high node at 0.8 VDD or more, low node at 0.2 VDD or less), or whose last point does not show the opposite state. The following tests carry the case.

| Test | Case |
|------|------|
| tests/test_measure_write.py::test_metastable_start | write sweep started at Q = QB = 0.47 VDD must fail |
| tests/test_measure_write.py::test_never_flips | write sweep whose cell never flips must fail |
| tests/test_measure_write.py::test_state_thresholds | states just inside and just past 0.8 VDD and 0.2 VDD |
| tests/test_measure_butterfly.py::test_metastable_start | butterfly sweep starting at the metastable point must fail |
| tests/test_measure_butterfly.py::test_never_flips | butterfly whose curves never flip must fail |
| tests/test_measure_cli.py::test_failure | the post script prints no figure and exits with status 1 |

Both benches set the state with .nodeset (write_margin: Q at VDD, QB at 0; snm: the unforced node of each cell at VDD).

## 4 CI time

The CI time was measured on a clean clone of main (commit "Mirrored 3 by 3 bitcell tile signed off in DRC and LVS"), with the command `taskset -c 0,1 bash .ci/run` and an empty HOME. All Debian packages were present, so nothing was installed from Debian. The run took 69 s, as printed by .ci/run and by the shell's time. Of these, pytest took 14 s for 134 tests, as pytest printed. The rest went to the virtual environment with its Python packages, the layouts and netlists, and `signoff run signoff/sram_sky130.toml`, which were not timed apart.

A clean clone of the commit before the tile took 52 s on the same machine. The CI limit is 60 minutes. The benches of the sense amp, read path and demo array will take most of it, so finding 3 stays open for them.
