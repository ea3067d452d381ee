# Timing, SKY130

## 1 Delay unit of the kit

The logical-effort model of yertime.sizing.effort times the drivers in units of tau, the delay of an inverter driving an identical inverter without parasitics. The following table gives tau, the fan-out-of-4 delay and the parasitic delay p_inv of the unit inverter fo4_inverter at the tt corner (27 °C, 1.8 V), simulated on the extracted netlist by `signoff sim signoff/sram_sky130.toml fo4 --corner tt --out build/timing/fo4`.

| Figure | Symbol | Value |
|--------|--------|------:|
| time unit | tau | 20.54 ps |
| fan-out-of-4 delay | FO4 | 98.0 ps |
| fan-out-of-4 delay, rising output | | 97.1 ps |
| fan-out-of-4 delay, falling output | | 98.9 ps |
| fan-out-of-1 delay | | 36.4 ps |
| parasitic delay | p_inv | 0.773 |
| input capacitance of the unit inverter | C_unit | 2.381 fF |

The same bench on the schematic (`signoff sim signoff/sram_sky130.toml fo4 --corner tt --schematic --out build/timing/fo4_schematic`) gives tau = 16.23 ps, FO4 = 72.1 ps and p_inv = 0.445. The schematic netlist carries no source and drain areas and no wiring, which leaves out the junctions. The plan's figure of 55 ps to 70 ps a stage came from schematic-level decks. An extracted FO4 stage is 1.4 to 1.8 times that figure, and the extracted figures above are the ones for sizing.

The following table gives the same figures at the five corners, from `signoff sim signoff/sram_sky130.toml fo4 -j 2 --out build/timing/fo4_corners`.

| Corner | tau, ps | FO4, ps | FO4 rising, ps | FO4 falling, ps | p_inv | C_unit, fF |
|--------|--------:|--------:|---------------:|----------------:|------:|-----------:|
| tt      | 20.54 |  98.0 |  97.1 |  98.9 | 0.773 | 2.381 |
| ss_hot  | 30.21 | 146.0 | 134.2 | 157.8 | 0.831 | 2.375 |
| ff_cold | 15.19 |  72.0 |  76.5 |  67.5 | 0.739 | 2.413 |
| sf_cold | 25.01 | 119.5 | 135.9 | 103.0 | 0.777 | 2.244 |
| fs_hot  | 19.41 |  93.2 |  76.5 | 109.9 | 0.801 | 2.502 |

### 1.1 Bench

The testbench xschem/benches/fo4.sch holds two chains of fo4_inverter, one at a fan-out h of 1 and one at 4. Each chain has a shaping inverter, a driver that drives the inverter under test and h − 1 side loads, the inverter under test, h loads, and h × h far loads on the loads. The inverter under test thus sees an input edge from a stage of the same fan-out, and its loads are loaded in turn. A pulse of 50 ps edges drives both chains, and the delays are taken at VDD/2 as the mean of the rising and the falling output.

The delay of a stage is d = tau (g h + p), with g = 1 for the inverter. The two fan-outs give

    d1 = tau (1 + p_inv),   d4 = tau (4 + p_inv)
    tau = (d4 − d1) / 3,    p_inv = d1 / tau − 1

and FO4 = tau (4 + p_inv). The input capacitance C_unit is the charge through the 0 V source Vprobe into the input of the fan-out-4 inverter under test over its rising input, divided by VDD. It includes the input wiring of the cell and the charge of its gate-drain overlap, as for any inverter driven in a chain. yertime.sizing.effort.fit gives tau and p_inv from any number of fan-outs by least squares, and two fan-outs give the bench's result.

### 1.2 Unit inverter cell

signoff judges only benches that instantiate a library cell, so the unit inverter is the signed-off cell fo4_inverter. It is drawn from the device generator (yertime/layout/device.py) with the NMOS below the PMOS, their gate bars at the outer ends and one poly finger through both devices. The substrate tap lies below the NMOS gate bar and the well tap beside the PMOS source. The following table gives its ports.

| Port | Direction | Layer | Meaning |
|------|-----------|-------|---------|
| A    | input  | first metal, NMOS gate bar | input |
| Y    | output | first metal between the drains | output |
| VDD  | power  | first metal, PMOS source | supply and well |
| VSS  | ground | first metal, NMOS source | ground and substrate |

The [fo4_inverter] table of sizes/sky130.toml sizes the NMOS at 420 nm by 150 nm and the PMOS at 1050 nm by 150 nm. The PMOS/NMOS width ratio of 2.5 gives equal rising and falling FO4 delays at tt (97.1 ps and 98.9 ps). The sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` reports the following lines for the cell.

    drc  pass fo4_inverter: no violation
    lvs  pass fo4_inverter: 2 devices and 4 ports match
    pex  pass fo4_inverter: 1.284 fF and 0 resistors of wiring

## 2 Logical effort

The logical effort g of a gate is its input capacitance over that of the unit inverter at equal drive. With n devices in series in the pull-down and m in the pull-up of one input, each widened n or m times, and the PMOS/NMOS width ratio r = 2.5 of the unit inverter,

    g = (n + m r) / (1 + r)

The parasitic delay is taken as p_inv times the number of inputs. The following table gives both for the gates of the model, from the fo4 run at tt.

| Gate | Series NMOS, PMOS | Logical effort g | Parasitic delay p |
|------|-------------------|-----------------:|------------------:|
| inverter | 1, 1 | 1.000 | 0.773 |
| NAND2    | 2, 1 | 1.286 | 1.545 |
| NAND3    | 3, 1 | 1.571 | 2.318 |
| NOR2     | 1, 2 | 1.714 | 1.545 |

Note that velocity saturation makes a stack of n short devices less than n times weaker. The efforts of the stacked gates are therefore on the safe side.

## 3 Chain sizing

yertime.sizing.effort.size_chain sizes a first gate (an inverter, NAND2, NAND3 or NOR2) followed by inverters into a load C_L, from an input capacitance C_in. The path effort is F = g_first C_L / C_in. The stage count is N = round(log4 F), with halves rounded up and one stage at least. A load smaller than the input therefore gets one stage. A chain that must keep its polarity can fix N. Each stage carries the effort f = F^(1/N), and the stages are sized from the load backwards.

    C_in,i = g_i C_in,i+1 / f            (C_in,N+1 = C_L)
    drive_i = C_in,i / (g_i C_unit)
    NMOS width = drive × series NMOS × 420 nm,   PMOS width = drive × series PMOS × 1050 nm
    D = tau (N f + P),   P = p_first + (N − 1) p_inv

Widths are rounded up to the 5 nm grid. The estimate is the delay to the 50% point of a lumped load. It holds no wire resistance and no slope from the stage before the first, and it is never a pass mark.

## 4 Wordline load of demo_array

A wordline of demo_array runs over eight core columns and one dummy column at each outer edge, ten bitcell pitches in all. Each of these cells carries the two access gates of the bitcell on the wordline, and the dummy column cell passes the wordline on with its gates on it. The replica column is not on the main wordlines.

The load is read from the extracted tiled_array of the sign-off run (build/signoff/sram_sky130/netlists/tiled_array.spice), whose wordline WL1 runs over four core cells and two dummy column cells. The reader adds the extracted capacitors between WL1 and the other nets, and the gate capacitance of the devices whose gate is WL1. The gate capacitance is the simulated figure of section 1, C_unit less the extracted wiring of the unit inverter's input (0.479 fF), over its gate width of 1.47 µm. That is 1.294 fF per µm of gate width. The load of one wordline is then scaled by 10 cells over the 6 cells on WL1. The following table gives the load, from the command below, which follows `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` and the fo4 run of section 1.

    python3 -m yertime.sizing.effort --kit sky130 --fo4 build/timing/fo4/spec/fo4/tt/run.log
        --unit build/signoff/sram_sky130/netlists/fo4_inverter.spice
        --netlist build/signoff/sram_sky130/netlists/tiled_array.spice --net WL1 --columns 10 --first nand2

| Part | WL1 of tiled_array, 6 cells | demo_array row, 10 cells |
|------|----------------------------:|-------------------------:|
| extracted wire | 11.65 fF | 19.42 fF |
| access gates | 12 gates, 5.04 µm, 6.52 fF | 20 gates, 8.40 µm, 10.87 fF |
| total | 18.17 fF | 30.29 fF |

The four wordlines of tiled_array carry the same load to within 0.01 fF. The first estimate of the wordline load of demo_array is 30.3 fF, or 3.03 fF a cell.

## 5 Wordline driver

The wordline driver is still to be drawn. The figures of this section are the input for it. The driver is the NAND of row and wl_en followed by inverters, so that WL is row AND wl_en, and its stage count must be even. The following table gives the chain that the model gives for the load of section 4 with an input capacitance of one unit inverter (2.381 fF) on each of row and wl_en, from the command of section 4.

| Stage | Gate | Input capacitance | Drive | NMOS width, each | PMOS width, each | Delay at tt |
|------:|------|------------------:|------:|-----------------:|-----------------:|------------:|
| 1 | NAND2    | 2.38 fF | 0.78 | 655 nm  | 820 nm  | 114.8 ps |
| 2 | inverter | 7.49 fF | 3.15 | 1325 nm | 3305 nm |  98.9 ps |

The path effort is 16.35, which gives two stages at a stage effort of 4.04 and an estimated delay of 213.7 ps from the NAND input to the 50% point of WL at tt. The count of two keeps the AND polarity. The two NMOS devices of the NAND are in series, and the two PMOS devices in parallel.

The following table gives the estimate at each corner, from the same command with the run log of that corner of build/timing/fo4_corners.

| Corner | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|--------|---:|-------:|--------:|--------:|-------:|
| estimated delay, ps | 213.7 | 319.9 | 156.1 | 264.0 | 201.5 |

The row wl_rise limits the time from wl_en at VDD/2 to the far end of WL at 90% of VDD to 300 ps. The estimate at ss_hot already passes 300 ps at the 50% point of a lumped wordline, so a driver with a unit input on wl_en is not expected to meet wl_rise. A larger input capacitance shortens the chain at the cost of the wl_en net, which carries the input of all 16 drivers. The following table gives the two-stage chain for larger inputs (`--input-ff`, and `--stages 2` where the count would fall to one).

| Input on row and wl_en | Load on wl_en, 16 rows | NAND2 NMOS, PMOS | Inverter NMOS, PMOS | Estimate at tt | Estimate at ss_hot |
|------------------------|-----------------------:|-----------------:|--------------------:|---------------:|-------------------:|
| 1 unit, 2.381 fF | 38.1 fF  | 655 nm, 820 nm   | 1325 nm, 3305 nm | 213.7 ps | 319.9 ps |
| 2 units, 4.762 fF | 76.2 fF | 1310 nm, 1635 nm | 1870 nm, 4675 nm | 165.1 ps | 248.0 ps |
| 4 units, 9.525 fF | 152.4 fF | 2615 nm, 3270 nm | 2645 nm, 6605 nm | 130.6 ps | 197.4 ps |

The widths run along the row, because wl_driver has horizontal gates on the 0.960 µm pitch of the bitcell.

## 6 Replica cell

### 6.1 Design

bitcell_replica is the bitcell with one strap of local interconnect added. The strap runs over the right pull-up from its QB contact to its VDD contact, so QB is tied to VDD. The left pull-down then holds Q at 0 with its gate at VDD, and the left access device reads that zero onto the replica bitline RBL. The read path from RBL through the access device and the pull-down to VSS has the devices, pitch and wiring of the bitcell. The replica therefore reads the current of a bitcell that holds a zero.

Note that Q is not tied to VSS. Such a tie bypasses the pull-down. The access device then sees its full gate drive, while the storage node of a bitcell in a read rises by about 140 mV. A schematic-level ngspice deck of the six devices at tt and 1.8 V gave 184.9 µA for Q tied to VSS against 150.5 µA for the bitcell, 23% more.

Both access gates stay on the replica wordline RWL, because RWL must carry the load of a main wordline. The right access device joins BLB to QB, which is VDD, so BLB carries no read current. The replica column holds BLB at VDD. The following table gives the ports.

| Port | Direction | Layer | Meaning |
|------|-----------|-------|---------|
| RBL  | inout  | first metal, the bitcell's BL | replica bitline |
| BLB  | inout  | first metal | held at VDD by the replica column |
| RWL  | input  | second metal, the bitcell's WL | replica wordline, both access gates |
| VDD  | power  | first metal | supply |
| VSS  | ground | second metal | ground |

The storage node Q is labelled in the layout for probes. QB is VDD and carries no label. The schematic xschem/cells/bitcell_replica.sch holds the six devices of the bitcell with QB on VDD. The sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` reports the following lines for the cell.

    drc  pass bitcell_replica: no violation
    lvs  pass bitcell_replica: 6 devices and 5 ports match
    pex  pass bitcell_replica: 4.119 fF and 0 resistors of wiring

### 6.2 Read current

The testbench xschem/benches/replica_current.sch holds bitcell_replica and a bitcell side by side. The wordlines RWL and WL and the other bitline BLB of each cell are at VDD, and a source holds each read bitline (RBL and BL) at VDD. A nodeset starts the bitcell at Q = 0 and QB = VDD. The bench solves the operating point and prints replica_ua and cell_ua, the currents of the two bitline sources, and tracking_pct = 100 (replica_ua / cell_ua − 1). It prints them only when QB of the bitcell is above 0.8 VDD and Q of both cells is below VDD/2.

The row replica_tracking of signoff/sram_sky130.toml, added by the project, holds tracking_pct within ±2% at the five corners and at 1.62 V, 1.80 V and 1.98 V, on the extracted netlists. The following table gives both currents at each point, from `signoff sim signoff/sram_sky130.toml replica_current -j 2 --out build/timing/replica_current`.

| Corner | VDD, V | Replica, µA | Bitcell, µA | Tracking, % |
|--------|-------:|------------:|------------:|------------:|
| tt      | 1.62 | 116.98 | 116.98 |  0.000 |
| tt      | 1.80 | 150.49 | 150.49 |  0.000 |
| tt      | 1.98 | 184.44 | 184.47 | −0.017 |
| ss_hot  | 1.62 |  78.50 |  78.51 | −0.013 |
| ss_hot  | 1.80 | 101.69 | 101.69 |  0.000 |
| ss_hot  | 1.98 | 125.36 | 125.36 |  0.000 |
| ff_cold | 1.62 | 165.37 | 165.37 |  0.000 |
| ff_cold | 1.80 | 210.05 | 210.05 |  0.000 |
| ff_cold | 1.98 | 254.96 | 254.96 |  0.000 |
| sf_cold | 1.62 | 155.39 | 155.39 |  0.000 |
| sf_cold | 1.80 | 195.07 | 195.07 |  0.000 |
| sf_cold | 1.98 | 234.91 | 234.91 |  0.000 |
| fs_hot  | 1.62 |  84.51 |  84.52 | −0.016 |
| fs_hot  | 1.80 | 110.73 | 110.74 | −0.016 |
| fs_hot  | 1.98 | 137.50 | 137.53 | −0.015 |

The row is met at all 15 points, and the worst figure is −0.017% at tt and 1.98 V. The least read current is 78.5 µA, at ss_hot and 1.62 V.

## 7 Open items

The estimate of the whole timing chain (wordline driver, bitline discharge to the split, SAE driver, sense amp and output latch) beside its simulated delay waits for those cells, and stays open in signoff/pending as v0.1-sky130:study:timing_estimate.
