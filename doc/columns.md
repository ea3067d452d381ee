# Column cells, SKY130

## 1 Design

The column cells sit below the core array, one above the other in each column, on the column pitch of the bitcell (Bitcell, SKY130). From the array down they are the precharge, the column mux and the write driver. Each cell is 5.690 µm wide, the width of the bitcell plan, and reads the bitline positions, the bitline width, the supply-line positions and the n-well band of the bitcell from that plan. BL and BLB run on vertical first metal at the x positions of the bitcell bitlines (access_centre and its mirror, 1.165 µm and 4.525 µm) and are 230 nm wide, so that the lines of stacked cells join at each edge without a via. A column that tiled_array mirrors in x takes its column cells mirrored in x too.

Every device is placed by the device generator (yertime/layout/device.py) with one finger a device. The gate bars of the generator carry a first-metal bar, which would cross the vertical bitlines. Each column cell therefore keeps only the poly and local-interconnect bars of its gates (`li_gates` in yertime/cells/precharge.py), and the gates are joined across the column on local interconnect and reach second metal through one local contact and one via. The control and supply lines run horizontally on second metal.

The edges follow these rules, which the stack check of section 7 verifies through both rule decks.

- Below the array, the precharge keeps its n-well 465 nm below the top edge, the diffusion overhang of the bitcell (125 nm) plus the N-diffusion to n-well spacing of 340 nm (diff/tap.9). Inside the n-well band of the bitcell, its n-well runs up to the edge and merges with the well of the core cells, which reaches 305 nm beyond the core edge.
- The n-wells of the precharge and the column mux reach their shared edge across the whole width and merge.
- The write driver keeps its n-well half the n-well spacing (635 nm) inside its bottom edge, so that the cell below may hold any n-well.
- Diffusions keep half the diffusion spacing from a horizontal edge, and every second-metal line that joins its neighbour runs to both side edges.

### 1.1 Precharge

The precharge holds three PMOS fingers on one diffusion, whose straps are VDD, BL, BLB and VDD from left to right. The outer fingers pull BL and BLB to VDD, and the middle finger equalises the pair. All three gates are on PRE_B, which is active low. The straps of BL and BLB leave the device downwards and are joined to the bitlines by first-metal jogs below the device. The VDD straps rise to an n-tap strip, where the two VDD lines of the bitcell (at 2.105 µm and 3.585 µm) end on the tap. PRE_B is a second-metal line across the column below the device.

### 1.2 Column mux

The column mux is a transmission gate on each bitline. For BL, an NMOS finger on COL and a PMOS finger on COL_B join BL to the sense line SBL. The PMOS passes the read swing near VDD and the NMOS passes the write zero. BLB is joined to SBLB in the same way by the mirror image of these devices. The bitline strap of each finger lies on the bitline itself, so BL enters from the top edge and runs straight through both fingers. The sense-line straps of the two fingers are joined between the devices, where each meets its second-metal track through a via.

The SBL and SBLB tracks run from their devices to the right edge of the cell (x = 5.690 µm) and stop short of the left edge. Two mux cells placed as tiled_array places two columns, the second mirrored in x, therefore share SBL and SBLB and make the 2:1 mux of one bit, while the tracks of neighbouring bits stay apart. The select lines COL and COL_B span only the middle of the cell, from the BL position to the BLB position, because the two columns of a bit take different selects. Note that the level above must route COL and COL_B of each column to its select signals. Below the NMOS fingers, SBL and SBLB also leave the bottom edge on first metal at the bitline positions, where the write driver picks them up.

### 1.3 Write driver

The write driver occupies one column (5.690 µm) and sits under the mux of the first column of a bit. Each sense line has two NMOS fingers in series to ground. The upper finger is on WE and the lower finger on data, which is din_b for SBL and din for SBLB. With WE high, din = 0 pulls SBL low and din = 1 pulls SBLB low, and with WE low both lines are free. An inverter below the pull-downs makes din_b. Its NMOS and PMOS fingers lie in line, with their gate bars joined between them, and its output reaches the data bar of the SBL pull-down on local interconnect. SBL and SBLB pass through the cell on first metal at the bitline positions, from the top edge to the bottom edge.

## 2 Ports

Each cell declares its port tuple once (PORTS in its module). The layout, the schematic in xschem/cells and the sign-off configuration follow that order. The following tables list the ports.

### 2.1 precharge

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| BL | metal1, full height | inout | bitline |
| BLB | metal1, full height | inout | complement bitline |
| PRE_B | metal2, across the column | input | precharge enable, active low |
| VDD | metal1, the two supply lines of the bitcell, top edge | power | supply and n-well |

### 2.2 column_mux

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| BL | metal1, from the top edge | inout | bitline |
| BLB | metal1, from the top edge | inout | complement bitline |
| SBL | metal2 track to the right edge, metal1 at the bottom edge | inout | sense line |
| SBLB | metal2 track to the right edge, metal1 at the bottom edge | inout | complement sense line |
| COL | metal2, middle of the cell | input | column select of the NMOS fingers |
| COL_B | metal2, middle of the cell | input | column select of the PMOS fingers, active low |
| VDD | metal2, across the column | power | n-well of the PMOS fingers |
| VSS | metal2, across the column | ground | substrate |

### 2.3 write_driver

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| SBL | metal1, full height | inout | sense line, pulled low when din = 0 |
| SBLB | metal1, full height | inout | complement sense line, pulled low when din = 1 |
| DIN | metal1, middle of the cell | input | write data |
| WE | metal2, across the column | input | write enable |
| VDD | metal2, across the column | power | inverter supply and n-well |
| VSS | metal2, across the column | ground | pull-downs, inverter and substrate |

## 3 Sizes

The following table gives the sizes of sizes/sky130.toml at commit e419ff2. Every device is one finger.

| Table | Key | Value |
|-------|-----|-------|
| precharge | finger_width, finger_length | 1.00 µm, 0.15 µm (pull-ups and equaliser) |
| column_mux | nfet_width, nfet_length | 1.00 µm, 0.15 µm |
| column_mux | pfet_width, pfet_length | 1.00 µm, 0.15 µm |
| write_driver | pull_down_width, pull_down_length | 1.00 µm, 0.15 µm (enable and data fingers) |
| write_driver | inverter_nfet_width, inverter_nfet_length | 0.42 µm, 0.15 µm |
| write_driver | inverter_pfet_width, inverter_pfet_length | 0.84 µm, 0.15 µm |

The NMOS and PMOS fingers of the mux must share one length, so that their sense-line straps line up, and the plan refuses two lengths.

## 4 Layout figures

The following table gives the figures of the sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex,spec` on commit e419ff2. The area is the `figures:` line of that run, the bounding box of the GDS, which equals the outline of each cell.

| Figure | precharge | column_mux | write_driver |
|--------|-----------|------------|--------------|
| outline | 5.690 µm by 3.275 µm | 5.690 µm by 5.520 µm | 5.690 µm by 6.510 µm |
| CELL.area_um2 | 18.635 µm² | 31.409 µm² | 37.042 µm² |
| devices matched in LVS | 3 | 4 | 6 |
| CELL.wiring_fF | 5.061 fF | 7.955 fF | 7.317 fF |
| DRC, Magic full rules and KLayout deck | no violation | no violation | no violation |

## 5 Benches and rows

### 5.1 Benches

Both benches hold a column of 16 instances of the extracted bitcell on one BL and BLB pair, and every cell holds a one (Q at VDD) by `.ic`. A figure is printed only when the bitlines and all 16 cells held that state at the first point, and nothing is printed when a measure did not trigger. The following table gives their definitions.

| Bench | Holds | Prints | Definition |
|-------|-------|--------|------------|
| precharge (xschem/benches/precharge.sch) | precharge, column_mux with COL low, 16 bitcells with WL at 0 | restore_ps | BL starts at 0 V and BLB at VDD, pre_b falls from VDD to 0 between 200 ps and 250 ps, time from pre_b at VDD/2 to the later of BL and BLB rising through 0.95 VDD for the last time |
| write_path (xschem/benches/write_path.sch) | precharge with pre_b at VDD, column_mux with COL high, write_driver with din at 0, 16 bitcells | write_ps | BL, BLB, SBL and SBLB start at VDD, the wordline of the sixteenth cell and WE rise from 0 to VDD between 200 ps and 250 ps, time from the wordline at VDD/2 to Q and QB of that cell crossing |

The write bench holds neither the mux of the second column nor the sense amp on SBL and SBLB. Both decks step at 5 ps at most, and one run at ss_hot and 1.62 V took 1.3 s (precharge) and 1.0 s (write_path) on one core.

### 5.2 Rows

The project adds two rows to signoff/sram_sky130.toml. Their limits were set with the cells and are not eased. The following table gives the worst point of each row from the run of section 4, at the five corners and VDD of 1.62 V, 1.80 V and 1.98 V (15 points).

| Row | Limit | Worst value | at | Value at tt, 1.80 V |
|-----|-------|-------------|----|---------------------|
| precharge_restore | at most 500 ps | 268.2 ps | sf_cold, 1.62 V | 189.4 ps |
| write_time | at most 800 ps | 570.4 ps | fs_hot, 1.62 V | 229.3 ps |

The rows run one point with `signoff sim signoff/sram_sky130.toml precharge --corner sf_cold --at vdd=1.62` and `signoff sim signoff/sram_sky130.toml write_path --corner fs_hot --at vdd=1.62`.

## 6 Hand calculations

### 6.1 Method

yertime.sizing.column estimates both figures at tt, 27 °C and 1.8 V. The capacitances come from the extracted netlists that `signoff extract` writes, read with the readers of yertime.sizing.bitline. Each net is its extracted wire capacitance plus the drain junctions on it at a bitline level of VDD/2, with the junction equations of the bitline study (Bitline capacitance, SKY130, section 2.3) and the fixed gate overlap. The junction of a PMOS is taken at VDD less the net level. The bias-dependent PMOS overlap (CGDL) is left out, which is a few aF a device. The currents come from one characterisation deck (`python3 -m yertime.sizing.column characterise`), which writes its deck and tables to tests/cases/columns/tt.

The restore is the time for the pair to charge from VDD/2, where the equaliser leaves it, to 0.95 VDD. Each bitline is charged by its own pull-up finger, so the time is the integral of C_BL / I_P(V) from VDD/2 to 0.95 VDD, where I_P is the current of one precharge finger with its gate at 0 V and its source at VDD. The phase in which the equaliser shares the charge of the pair is taken as instantaneous.

The write is a charge model of two nodes, both starting at VDD. The bitline, loaded by C_BL and the sense line, is discharged by the path current of the mux and the two pull-down fingers (I_path) less the current that the access device of the written cell delivers into it. The storage node Q is discharged by the access device against the cell pull-up, with QB held at 0 V. The hand figure is the time until Q reaches VDD/2. The access and pull-up currents are tabulated on a grid of bitline and node levels in steps of 20 mV. The node capacitance is the extracted wire and junctions on Q plus the gate capacitance of the opposite inverter, simulated at 1 MHz to 10 MHz.

### 6.2 Figures

The following table gives the terms and the two figures beside the benches at tt and 1.8 V, from `python3 -m yertime.sizing.column hand` on the extraction of commit e419ff2.

| Term | Value |
|------|-------|
| bitline, 16 cells at 0.669 fF, precharge 1.692 fF, mux 2.148 fF | 14.552 fF |
| sense line, mux 2.796 fF and write driver 1.761 fF | 4.557 fF |
| storage node Q | 3.517 fF |
| bitline level when Q reaches VDD/2 | 323.9 mV |

| Figure | Hand | Bench | Hand / bench |
|--------|------|-------|--------------|
| restore_ps | 149.4 ps | 189.4 ps | 0.79 |
| write_ps | 200.6 ps | 229.3 ps | 0.87 |

The hand figures lie below the benches, because the restore leaves out the equalising phase and the edge of pre_b, and the write leaves out the rise of WE and the regeneration through QB. tests/test_columns.py requires each hand figure within 35% of its bench figure, which a factor of two in either direction fails. The extracted cell adds 0.669 fF to the bitline at VDD/2, against 0.551 fF per row in the study, which counts the contacts shared between rows.

## 7 Tests

tests/test_columns.py checks that each cell is one column wide and carries its lines at the bitline positions and width of the bitcell, that the shared lines cross the column and the sense tracks reach one side only, that no gate bar keeps first metal, and that the plans refuse a mux of two lengths, a precharge device over the bitline and overlapping pull-downs. A stack of three mirrored columns, with the write driver, the mux, the precharge and three bitcell rows above them in either flip, is copied flat into one cell and must be clean in Magic's full rules and in the KLayout deck. The stack is copied flat, because a subcell named write_driver would load the kit's cell of that name (sky130_sram_macros) from Magic's search path.

The bench tests check that each bench holds 16 bitcells with the right wordlines, sets and checks every storage node, and prints nothing when one cell of the precharge deck starts flipped. The hand calculation is checked against the case tables, against a constant and a linear current worked by hand, on missing and garbled tables and extracted netlists, and on a sweep that is no grid or a write that never flips. The agreement test takes cases just inside and just outside 35% on both sides. The worst-point reader of spec/values.csv is checked with unequal values in both orders and on missing or garbled input.

## 8 Commands

Every figure of this datasheet comes from the following runs, from the project's root.

```
python3 -m yertime kit --kit sky130
python3 -m yertime layout --kit sky130
python3 -m yertime.xschem --kit sky130
signoff run signoff/sram_sky130.toml --only drc,lvs,pex,spec
signoff extract signoff/sram_sky130.toml bitcell precharge column_mux write_driver
python3 -m yertime.sizing.column characterise
python3 -m yertime.sizing.column hand
```
