# Wordline driver, SKY130

## 1 Design

wl_driver drives one wordline of the array. WL is ROW AND WL_EN, built as a NAND2 of ROW and WL_EN followed by one inverter. The chain holds no delay element, so WL falls two gate delays after WL_EN falls. The cell is one bitcell row tall (0.960 µm) and is placed to the left of the array, so that a column of drivers abuts the array's rows with no routing between them.

The following table lists the devices. Widths are the totals of the fingers, with the finger widths of the [wl_driver] table of sizes/sky130.toml.

| Device | Stage | Type | Gate | Source, drain | Fingers × width | Length |
|--------|-------|------|------|---------------|----------------:|-------:|
| row_pmos      | NAND2    | PMOS | ROW   | VDD, nand   | 2 × 820 nm  | 150 nm |
| enable_pmos   | NAND2    | PMOS | WL_EN | VDD, nand   | 2 × 820 nm  | 150 nm |
| enable_nmos   | NAND2    | NMOS | WL_EN | stack, nand | 1 × 1310 nm | 150 nm |
| row_nmos      | NAND2    | NMOS | ROW   | VSS, stack  | 2 × 655 nm  | 150 nm |
| inverter_pmos | inverter | PMOS | nand  | VDD, WL     | 2 × 2340 nm | 150 nm |
| inverter_nmos | inverter | NMOS | nand  | VSS, WL     | 2 × 935 nm  | 150 nm |

WL_EN drives the NMOS next to the NAND output, because WL_EN is the late input. With ROW high the stack node is already at VSS when WL_EN rises, so only the NAND output is discharged.

### 1.1 Sizing

The sizes come from the logical-effort model of yertime.sizing.effort (Timing, SKY130, sections 3 and 5) for the wordline load of demo_array, 30.29 fF over ten cells. The input capacitance is two unit inverter inputs on each of ROW and WL_EN, 4.76 fF. One unit input misses wl_rise at ss_hot by the model's estimate, and two units meet it with the least load on WL_EN. The command below wrote the table, and its header repeats the command.

    python3 -m yertime.sizing.effort --kit sky130 --fo4 build/timing/fo4_corners/spec/fo4/tt/run.log
        --unit build/signoff/sram_sky130/netlists/fo4_inverter.spice
        --netlist build/signoff/sram_sky130/netlists/tiled_array.spice --net WL1
        --columns 10 --first nand2 --units 2 --stages 2 --write-sizes

The model gives a NAND2 of 1310 nm NMOS in series and 1635 nm PMOS, and an inverter of 1870 nm NMOS and 4675 nm PMOS, with an estimate of 165.0 ps at tt. Each device whose source lies on the row edges is split into two fingers, and each finger width is rounded up to the 5 nm grid, so the PMOS of the NAND2 are 1640 nm and the inverter PMOS 4680 nm.

### 1.2 Layout

The gates run horizontally, as in the bitcell, and the device widths run along the row. Each device is drawn by the device generator (yertime/layout/device.py) and transposed, so that its fingers run along x. One driver fits one row. The pair arrangement of the reference report, two drivers side by side on twice the pitch, is not needed.

Every device except enable_nmos has two fingers at a strap pitch of half the row (480 nm). Its source straps lie on the row edges and its drain strap at mid-height, on the wordline's height. The rows of a column are mirrored in y, as the array's rows are, so each source diffusion is shared with the next row. enable_nmos has private nets on both sides, so it is one finger inside the row, clear of the mirrored row by the diffusion spacing. The stack node joins row_nmos on local interconnect, and the NAND output rises on first metal to a via beside enable_nmos.

The following table gives the order of the parts from left to right.

| Part | Contents |
|------|----------|
| first VDD rail | first metal, n-tap beneath, second-metal VDD strips on the row edges to row_pmos |
| row_pmos | gate bar on the left carries ROW |
| poly bridge | row_pmos fingers to the gate bar of row_nmos |
| row_nmos | sources by vias to the ground rails |
| via gap | stack node on local interconnect, NAND output on first metal up to second metal |
| enable_nmos | one finger, gate bar on the right |
| WL_EN rail | gate bars of enable_nmos and enable_pmos joined on first metal over the full row height |
| enable_pmos | gate bar on the left |
| second VDD rail | first metal, n-tap beneath |
| inverter_pmos | gate bar on the left takes the NAND output from second metal |
| third VDD rail | first metal over the poly bridges from inverter_pmos to inverter_nmos |
| inverter_nmos | gate bar on the right, joined to the inverter gate by the bridges |
| right edge | p-tap at the top corner, as the array's edge cell has it |

The NAND output runs on second metal at mid-height from row_pmos to the gate bar of inverter_pmos. The wordline runs on second metal at the same height from the drains of the inverter to the right edge of the cell.

### 1.3 Abutment and supplies

The wordline is second metal at mid-height (350 nm to 610 nm), as the bitcell's WL, and reaches the right edge of the cell. The array's WL extends 160 nm past its left edge, so the two overlap when the column abuts the array. The ground rails are second metal on the row edges, as the bitcell's VSS lines, and join the array's ground lines at the abutment. The p-tap, its contact stack and its via at the top right corner are those of the array's left edge cell, so the shapes coincide. Every other part keeps the spacing of each rule to the array's edge shapes, which reach up to 350 nm past the array's left edge.

VDD is on three vertical first-metal rails of the column, which the level above joins to the array's VDD lines, as it joins the array's own vertical VDD lines. The third rail feeds only the inverter PMOS. A wordline underdrive supply can later take that rail without a change to the NAND2.

### 1.4 Ports

The following table lists the ports. Their order is the order of the netlist and of xschem/cells/wl_driver.sym.

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| ROW   | first metal, gate bar at the left | input  | row select |
| WL_EN | first metal, vertical rail | input | wordline enable, shared by the column |
| WL    | second metal at mid-height, right edge | output | wordline |
| VDD   | first metal, three vertical rails | power  | supply and n-wells |
| VSS   | second metal, bottom and top edge | ground | ground and substrate |

## 2 Column

wl_driver_column stacks 16 drivers on the row pitch as Magic instances, the odd rows mirrored in y. WL_EN, VDD and VSS are shared, and ROW and WL are numbered by row. Its ports are ROW0 to ROW15, WL_EN, WL0 to WL15, VDD and VSS. The schematic xschem/cells/wl_driver_column.sch is written by xschem/cells/wl_driver_column.py.

The following table gives the load on WL_EN and on one ROW, read from the extracted column with the gate capacitance of 1.294 fF per µm of the fo4 run at tt.

| Net | Gates | Gate width | Gate capacitance | Extracted wiring | Total |
|-----|------:|-----------:|-----------------:|-----------------:|------:|
| WL_EN, 16 rows | 48 | 47.20 µm | 61.09 fF | 11.27 fF | 72.36 fF |
| ROW0           | 4  | 2.95 µm  | 3.82 fF  | 0.90 fF  | 4.72 fF  |

The model's figure for the WL_EN load of 16 rows is 76.2 fF, 16 times two unit inputs, which holds the wiring of the unit inverter's input.

## 3 Layout figures

The following table gives the figures of the sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` on commit cce97de.

| Figure | wl_driver | wl_driver_column |
|--------|----------:|-----------------:|
| outline of the plan | 13.050 µm by 0.960 µm | 13.050 µm by 15.360 µm |
| area of the GDS | 21.373 µm² | 214 µm² |
| devices extracted by Magic | 11 | 176 |
| devices matched in LVS | 6 | 96 |
| wiring | 10.39 fF | 138.2 fF |
| DRC, Magic full rules and KLayout deck | no violation | no violation |

The area is the bounding box of the GDS, which holds the shared source diffusions, wells and ground lines that reach past the row edges. The sign-off run reports the following lines for the two cells.

    drc  pass wl_driver: no violation
    drc  pass wl_driver_column: no violation
    lvs  pass wl_driver: 6 devices and 5 ports match
    lvs  pass wl_driver_column: 96 devices and 35 ports match
    pex  pass wl_driver: 10.39 fF and 0 resistors of wiring
    pex  pass wl_driver_column: 138.2 fF and 0 resistors of wiring

The abutment of four drivers to the four core rows of tiled_array is built by tests/test_wl_driver.py. It passes Magic's full rules and the KLayout deck with no violation, and Magic's extraction puts the inverter drains of each driver on the net of the array's wordline of that row, with the twelve access gates of its six cells.

## 4 Wordline rise

### 4.1 Bench

The testbench xschem/benches/wl_rise.sch holds wl_driver with ROW at VDD and one row of the demo_array load on WL: a dummy column cell, eight bitcells and a dummy column cell, each an instance of the extracted cell, so the access gates and the extracted wire capacitance of each cell are on WL. A resistor of 2.74 Ω joins each cell to the next. It is the metal2 wordline of one cell, 5.69 µm by 0.26 µm at the 0.125 Ω per square of the kit's Magic extraction rules. Every cell holds a zero on its BL side, set with .ic, and both bitlines of each bitcell are at VDD.

WL_EN is a pulse of 50 ps edges from 0 V to VDD. The bench prints the following figures at the far end of WL (after the tenth cell), each only if its measure triggered and every cell held its state at the first point.

| Figure | Definition |
|--------|------------|
| rise_ps      | WL_EN rising at VDD/2 to WL at 90% of VDD |
| rise_half_ps | WL_EN rising at VDD/2 to WL at VDD/2 |
| wl_fall_ps   | WL_EN falling at VDD/2 to WL at 10% of VDD |

One run takes 0.9 s on one core at ss_hot.

### 4.2 Results

The row wl_rise of signoff/sram_sky130.toml limits rise_ps to 300 ps at the five corners and 1.62 V, 1.80 V and 1.98 V. The following table gives the figures from `signoff sim signoff/sram_sky130.toml wl_rise -j 2 --out build/timing/wl_rise`, on the extracted netlists.

| Corner | VDD, V | rise_ps | rise_half_ps | wl_fall_ps |
|--------|-------:|--------:|-------------:|-----------:|
| tt      | 1.62 | 208.6 | 140.3 | 213.8 |
| tt      | 1.80 | 176.2 | 117.7 | 181.9 |
| tt      | 1.98 | 155.4 | 102.8 | 161.3 |
| ss_hot  | 1.62 | 244.5 | 169.3 | 256.8 |
| ss_hot  | 1.80 | 209.7 | 143.7 | 221.8 |
| ss_hot  | 1.98 | 186.5 | 126.5 | 198.6 |
| ff_cold | 1.62 | 182.4 | 118.6 | 182.7 |
| ff_cold | 1.80 | 153.5 |  99.5 | 155.0 |
| ff_cold | 1.98 | 135.4 |  87.2 | 137.3 |
| sf_cold | 1.62 | 226.4 | 142.7 | 228.2 |
| sf_cold | 1.80 | 182.7 | 116.0 | 186.4 |
| sf_cold | 1.98 | 157.1 |  99.6 | 161.6 |
| fs_hot  | 1.62 | 211.9 | 147.9 | 223.9 |
| fs_hot  | 1.80 | 183.1 | 126.3 | 193.9 |
| fs_hot  | 1.98 | 163.6 | 111.7 | 173.7 |

The row is met at all 15 points. The worst rise is 244.5 ps at ss_hot and 1.62 V, 55.5 ps inside the limit. The worst fall is 256.8 ps at the same point. The row hold time after the fall of clk, which the datasheet of the array states, must cover this fall and the gate before WL_EN.

## 5 Open items

The wordline underdrive of the read assist is not part of the cell. It stays open in signoff/pending as v0.1-sky130:stretch:wordline_underdrive.
