# Bitcell sizing on SKY130

## 1. Scope

This document describes the sizing search for the 6T bitcell on SKY130 at 1.8 V. The search is the package yertime.sizing. It writes the table [bitcell] of sizes/sky130.toml. Every figure below comes from one run of

    taskset -c 0,1 python -m yertime.sizing --kit sky130

unless its section names another command. The run folders are under build/sizing/sky130.

## 2. Method

### 2.1 Searched dimensions

The search follows the cell sizing in the Small 6T SRAM design report, section SRAM Cell Schematic. That report sizes the cell by its cell ratio (pull-down W/L over access W/L) and its pull-up ratio (pull-up W/L over access W/L). Here three dimensions move and the others stay at the kit minimum.

The grid below spans cell ratios from 0.70 to 3.33 and pull-up ratios from 0.34 to 1.00.

| Dimension        | Least, nm | Most, nm | Step, nm | Values |
|------------------|----------:|---------:|---------:|-------:|
| access width     |       420 |      600 |       20 |     10 |
| pull-down width  |       420 |     1400 |       20 |     50 |
| pull-up length   |       150 |      310 |       20 |      9 |
| access length    |       150 |      150 |        - |      1 |
| pull-down length |       150 |      150 |        - |      1 |
| pull-up width    |       420 |      420 |        - |      1 |

The grid holds 4500 candidates. The area of each candidate is the drawn area from yertime.cells.bitcell, called afresh at each run.

### 2.2 Figures

The read SNM is the smaller lobe of the read butterfly, with the wordline and both bitlines at VDD. Curve A is QB while a source forces Q from 0 V to VDD. Curve B is Q while a source forces QB over the same range. The write margin is the bitline voltage at which the cell flips. The bitline falls from VDD to 0 V with the wordline and the other bitline at VDD. The cell starts with Q high through a nodeset (Design review of the plan, finding 6). A candidate whose read butterfly has one stable state, or whose lobe does not close, gets no figure and fails the screen.

Both figures come from the functions of yertime.measure, the same as the sign-off benches use. A figure that these functions cannot measure counts as a failure. A butterfly whose curves cross three times mid-way has a third stable state, and its small middle lobes count, so such a cell fails.

### 2.3 Requirements

The requirements are 1.2 times the limits of the rows read_snm and write_margin in signoff/sram_sky130.limits.toml. The search reads them from that file.

| Figure       | Limit, mV | Required, mV |
|--------------|----------:|-------------:|
| read SNM     |        90 |          108 |
| write margin |       250 |          300 |

Each requirement holds at 15 points. These are the five corners of the limits file, each at the three supplies of the rows.

| Corner  | Process | Temperature, C | Supplies, V        |
|---------|---------|---------------:|--------------------|
| tt      | tt      |             27 | 1.62, 1.80, 1.98   |
| ss_hot  | ss      |            125 | 1.62, 1.80, 1.98   |
| ff_cold | ff      |            -40 | 1.62, 1.80, 1.98   |
| sf_cold | sf      |            -40 | 1.62, 1.80, 1.98   |
| fs_hot  | fs      |            125 | 1.62, 1.80, 1.98   |

### 2.4 Simulation

Each deck includes the bitcell netlisted from xschem/cells/bitcell.sch with its six sizes as parameter names. The search writes that netlist to build/sky130/netlist/param/bitcell.spice at its start, as `python -m yertime.xschem --kit sky130 --parametric` does, and a deck is refused when the netlist is missing or lacks a size parameter. The deck holds three copies of the cell, two for the butterfly curves and one for the write sweep. A zero-volt source joins the forced storage node of each butterfly copy (xread_a.q and xread_b.qb) to the swept source. One DC sweep per candidate and supply drives all three copies. The deck loops over the candidates with alterparam and reset, and writes each sweep with wrdata to a numbered file. One ngspice process runs all candidates of one corner, with one thread, and at most two processes run at a time.

The search has three phases.

1. The pilot simulates nine candidates at all 15 points. They are the eight corners of the grid and its centre. The pilot finds the two screening points.
2. The screen simulates all 4500 candidates at the two screening points, with 180 sweep steps per supply. A candidate passes when both figures reach the requirement less 10 mV.
3. The confirmation simulates the eight smallest passing candidates at all 15 points, with 1800 sweep steps per supply. When none of them meets both requirements, the next eight follow.

The chosen cell is the confirmed candidate of least area that meets both requirements at every point. Among candidates of equal area, the one with the larger least margin, counted as a share of its requirement, is kept.

## 3. Screening points

The worst point of a figure is the point where most pilot candidates fail, and among equal counts the point of the least figure.

The pilot gives the following counts, out of nine candidates. Two pilot candidates (access 600 nm, pull-down 420 nm) cannot be measured at any point, because their read-disturbed low node stays above 0.2 VDD.

| Corner  | Supply, V | Read failures | Least read SNM, mV | Write failures | Least write margin, mV |
|---------|----------:|--------------:|-------------------:|---------------:|-----------------------:|
| tt      |      1.62 |             3 |                0.2 |              2 |                  500.5 |
| tt      |      1.80 |             3 |                0.5 |              2 |                  586.2 |
| tt      |      1.98 |             3 |                1.3 |              2 |                  667.1 |
| ss_hot  |      1.62 |             2 |              291.6 |              2 |                  419.7 |
| ss_hot  |      1.80 |             2 |              289.4 |              2 |                  496.4 |
| ss_hot  |      1.98 |             2 |              281.6 |              2 |                  568.2 |
| ff_cold |      1.62 |             4 |                1.7 |              2 |                  545.5 |
| ff_cold |      1.80 |             3 |               15.1 |              2 |                  636.4 |
| ff_cold |      1.98 |             3 |               17.5 |              2 |                  733.0 |
| sf_cold |      1.62 |             5 |                3.6 |              2 |                  662.2 |
| sf_cold |      1.80 |             4 |               18.4 |              2 |                  756.2 |
| sf_cold |      1.98 |             4 |               15.7 |              2 |                  854.0 |
| fs_hot  |      1.62 |             2 |              330.7 |              2 |                  338.7 |
| fs_hot  |      1.80 |             2 |              328.7 |              2 |                  406.5 |
| fs_hot  |      1.98 |             2 |              321.0 |              2 |                  480.2 |

The read SNM is screened at sf_cold, 1.62 V. Most pilot candidates fail there. The failures beyond the two unmeasurable cells all come from a third stable state, and they appear only at the cold corners and at tt, never at the hot ones. At -40 C the n-channel devices have their highest threshold, and at 1.62 V the least overdrive. The read-disturbed transfer curve then has a shallow segment where the pull-down fights the access device, and the curves cross there three times.

The write margin is screened at fs_hot, 1.62 V. No measurable pilot candidate fails the write margin, so the least figure decides. With fast n-channel and slow p-channel devices the inverter switches at its lowest input, so the bitline must pull Q furthest down before the cell flips. The lowest supply lowers that input further.

## 4. Screen

The screen passed 1382 of the 4500 candidates. The rejected candidates fall into three groups.

| Reason                                                  | Candidates |
|---------------------------------------------------------|-----------:|
| read SNM below the requirement at sf_cold 1.62 V        |       3064 |
| read SNM not measured, low node above 0.2 VDD           |         27 |
| write margin not measured, low node above 0.2 VDD       |         27 |

The read SNM at sf_cold, 1.62 V, is either below 45 mV or above 324 mV on the whole grid. In every candidate below 45 mV the curves cross three or more times mid-way, so the cell has a third stable state. The requirement of 108 mV therefore acts as a bound on the cell ratio, and the factor of 1.2 adds no distance from that bound.

The table below shows the step at access 420 nm and pull-up length 150 nm.

| Pull-down width, nm | Cell ratio | Read SNM at sf_cold 1.62 V, mV | Write margin at fs_hot 1.62 V, mV | Area, um2 |
|--------------------:|-----------:|-------------------------------:|----------------------------------:|----------:|
|                 880 |       2.10 |                            0.7 |                             383.6 |     5.270 |
|                 900 |       2.14 |                            0.4 |                             374.8 |     5.309 |
|                 920 |       2.19 |                            0.2 |                             374.8 |     5.347 |
|                 940 |       2.24 |                            0.1 |                             374.7 |     5.386 |
|                 960 |       2.29 |                            0.0 |                             374.7 |     5.424 |
|                 980 |       2.33 |                          359.8 |                             374.6 |     5.462 |
|                1000 |       2.38 |                          362.8 |                             365.8 |     5.501 |
|                1020 |       2.43 |                          365.5 |                             365.7 |     5.539 |
|                1040 |       2.48 |                          368.1 |                             365.7 |     5.578 |

The least passing pull-down width grows with the access width, from 980 nm at access 420 nm to 1220 nm at access 600 nm, both at pull-up length 150 nm. A longer pull-up needs up to 40 nm more pull-down width.

## 5. Short list

The confirmation needed one batch. All eight candidates of the short list meet both requirements at all 15 points. Each least figure is given with the corner and supply where it occurs.

| Access, nm | Pull-down, nm | Pull-up length, nm | Cell ratio | Pull-up ratio | Least read SNM, mV | At             | Least write margin, mV | At            | Area, um2 | Result |
|-----------:|--------------:|-------------------:|-----------:|--------------:|-------------------:|----------------|-----------------------:|---------------|----------:|--------|
|        420 |           980 |                150 |       2.33 |          1.00 |              360.1 | sf_cold 1.62 V |                  369.6 | fs_hot 1.62 V |     5.462 | chosen |
|        440 |          1000 |                150 |       2.27 |          0.95 |              357.1 | sf_cold 1.62 V |                  387.6 | fs_hot 1.62 V |     5.501 | meets  |
|        420 |          1000 |                150 |       2.38 |          1.00 |              363.1 | sf_cold 1.62 V |                  368.7 | fs_hot 1.62 V |     5.501 | meets  |
|        440 |          1020 |                150 |       2.32 |          0.95 |              359.8 | sf_cold 1.62 V |                  385.8 | fs_hot 1.62 V |     5.539 | meets  |
|        420 |          1020 |                150 |       2.43 |          1.00 |              365.7 | sf_cold 1.62 V |                  366.0 | fs_hot 1.62 V |     5.539 | meets  |
|        460 |          1040 |                150 |       2.26 |          0.91 |              356.9 | sf_cold 1.62 V |                  400.2 | fs_hot 1.62 V |     5.578 | meets  |
|        440 |          1040 |                150 |       2.36 |          0.95 |              362.4 | sf_cold 1.62 V |                  383.1 | fs_hot 1.62 V |     5.578 | meets  |
|        420 |          1040 |                150 |       2.48 |          1.00 |              368.2 | sf_cold 1.62 V |                  364.2 | fs_hot 1.62 V |     5.578 | meets  |

## 6. Chosen cell

The chosen sizes are written to sizes/sky130.toml.

| Size             | Value, nm |
|------------------|----------:|
| access width     |       420 |
| access length    |       150 |
| pull-down width  |       980 |
| pull-down length |       150 |
| pull-up width    |       420 |
| pull-up length   |       150 |

The cell ratio is 2.33 and the pull-up ratio is 1.00. The report cited in section 2.1 asks for a cell ratio above 1.2 and a pull-up ratio below 1.5, and this cell meets both. The drawn area is 5.462 um2.

The chosen cell gives these figures at the 15 points, with 1800 sweep steps per supply.

| Corner  | Supply, V | Read SNM, mV | Write margin, mV |
|---------|----------:|-------------:|-----------------:|
| tt      |      1.62 |        407.7 |            525.3 |
| tt      |      1.80 |        441.2 |            618.6 |
| tt      |      1.98 |        466.8 |            710.2 |
| ss_hot  |      1.62 |        413.9 |            448.8 |
| ss_hot  |      1.80 |        441.4 |            532.7 |
| ss_hot  |      1.98 |        463.4 |            614.5 |
| ff_cold |      1.62 |        400.8 |            573.9 |
| ff_cold |      1.80 |        437.6 |            674.6 |
| ff_cold |      1.98 |        464.8 |            772.9 |
| sf_cold |      1.62 |        360.1 |            683.6 |
| sf_cold |      1.80 |        403.5 |            787.6 |
| sf_cold |      1.98 |        434.7 |            890.6 |
| fs_hot  |      1.62 |        431.8 |            369.6 |
| fs_hot  |      1.80 |        461.2 |            450.7 |
| fs_hot  |      1.98 |        483.8 |            528.7 |

The least read SNM is 360.1 mV at sf_cold, 1.62 V. The least write margin is 369.6 mV at fs_hot, 1.62 V.

The chosen pull-down width is the first on the grid clear of the third stable state at sf_cold, 1.62 V. At 960 nm the state is present. The cell therefore has 20 nm of pull-down width in hand against that state, however large its read SNM.

## 7. Agreement with the benches

The test tests/test_sizing_bench.py compares the search's own figures at tt, 1.8 V, with the sign-off benches on the schematic. The benches run by

    signoff sim signoff/sram_sky130.toml snm write_margin --corner tt --schematic --at vdd=1.8

after python -m yertime kit --kit sky130 and python -m yertime.xschem --kit sky130. The test allows 5 mV or 2 %, whichever is larger. The two figures compare as follows.

| Figure       | Search, mV | Bench, mV |
|--------------|-----------:|----------:|
| read SNM     |      441.2 |     441.2 |
| write margin |      618.6 |     618.1 |

The write margin differs by 0.5 mV because the bench sweeps in steps of VDD/360 and the search in steps of VDD/1800.

The same test repeats the least read SNM and the least write margin that sizes/sky130.toml records, each at its corner and supply, and allows 0.5 mV.

## 8. Search time

The run took 377 s on two cores, with the search and both ngspice processes held to cores 0 and 1 by taskset. The machine's load average was 0.35 before the run and 1.46 after it. In samples taken every 30 s no process besides the search's own used more than 10 % of a CPU. An earlier run of the same command with the same figures took 352 s. The phases of the 377 s run took these times.

| Phase        | Time, s |
|--------------|--------:|
| pilot        |      17 |
| screen       |     311 |
| confirmation |      49 |
| total        |     377 |

The screen at sf_cold takes longest, because its deck holds the two butterfly copies for all 4500 candidates in one process. The write screen at fs_hot ends more than a minute earlier and leaves one core idle.
