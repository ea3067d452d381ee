# Bitline capacitance, SKY130

## 1 Design figure

The bitline of a core column is the metal1 line BL (or BLB) of the bitcell (Bitcell, SKY130), 230 nm wide, which runs over one bitcell pitch of 0.960 µm per row and carries the drain of one access device per row. Its capacitance per core cell (C_BL) is the load from which the replica timing is designed. The figure is given at two biases. In a read the bitline is precharged to VDD and falls by the split of 60 mV to 300 mV, so the design figure is the one at VDD. The drain junction capacitance rises as the bitline falls, and the figure at VDD/2 and at 0 V bounds it for larger swings (write, full discharge).

The following table gives C_BL per core cell on BL1, simulated on the extracted netlist (section 2.2) at the tt corner and 27 °C, with every wordline at 0 V.

| Cell | Divided by | C_BL at VDD (1.8 V), fF | C_BL at VDD/2 (0.9 V), fF | C_BL at 0 V, fF |
|------|------------|------------------------:|--------------------------:|----------------:|
| tiled_array, 4 core rows and 2 dummy rows | 4 core rows | 0.757 | 0.805 | 0.926 |
| tiled_array, 4 core rows and 2 dummy rows | 6 pitches | 0.504 | 0.537 | 0.617 |
| bitcell_tile, 3 rows | 3 rows | 0.518 | 0.551 | 0.631 |

The figure per pitch of tiled_array, 0.504 fF at VDD, is the load that each row adds to a long column, and it is the figure for the replica timing. A column of N core rows between two dummy rows then carries about (N + 2) × 0.504 fF at VDD, because the access devices of both dummy rows hang on the bitline with their gates on VSS. The figure per core row of the 4-row array includes that overhead. The figures of the two cells differ by the ends of the line. Two of the four bitline contacts of tiled_array lie at the array ends without a neighbouring row, and so does one of the two contacts of bitcell_tile. The hand calculation of section 3 gives 0.512 fF at VDD for a cell whose bitline contact is shared with the next row on both sides, as in the middle of a long column.

## 2 Method

### 2.1 Extraction

The layouts and netlists are built and the cell is extracted with the sign-off command, which writes a flat netlist with the schematic's port order and net names. The extraction style is Magic's ngspice(), with coupling capacitance and without resistance. The bitline capacitance has two parts in that netlist.

1. Capacitors from BL1 to every other net and to VSS, which is also the substrate. Their sum is the wire capacitance.
2. The access devices whose drain or source is BL1. Magic writes their bitline junction as the area and perimeter (AD and PD, or AS and PS) of that terminal. The junction and the overlap capacitances come from the device model at simulation, not from a capacitor.

yertime.sizing.bitline reads both parts. It fails on a missing netlist, a net that is no port, a device without its junction area or perimeter, an unreadable value and a resistor on the bitline.

### 2.2 Simulation

The bench deck build/bitline/CELL/bitline.sp includes the kit library $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice at section tt and the extracted netlist, and runs at 27 °C. All wordlines and VSS are held at 0 V. VDD and every other bitline are held at 1.8 V. BL1 is driven by a source with a DC level of 1.8 V, 0.9 V or 0 V and a small-signal amplitude of 1 V at 1 MHz. The capacitance is C = −Im(I)/(2πf), from the current I of that source. A nodeset starts the storage node beside each access device on BL1 at 0 V, so that no cell of the column sits at its metastable point. The bench reads the operating point and fails when such a node is above 0.2 VDD.

The same deck at 10 kHz and at 100 MHz gives the same figures to six digits. With the opposite data in the column (the storage node beside the access device at VDD) the figures move by less than 0.4%.

### 2.3 Hand calculation

The hand calculation adds the terms of one cell of the column. The device terms use the junction area and perimeter read from the extracted netlist, averaged over the rows, and the BSIM4 junction and overlap equations with the parameters of section 4.1. At a reverse bias V on the bitline and a temperature T, with ΔT = T − TNOM, they are the following.

| Term | Expression |
|------|------------|
| junction area | AD × CJS (1 + TCJ ΔT) × (1 + V / (PBS − TPB ΔT))^(−MJS) |
| junction field edge | (PD − W_eff) × CJSWS (1 + TCJSW ΔT) × (1 + V / (PBSWS − TPBSW ΔT))^(−MJSWS) |
| junction gate edge | W_eff × CJSWGS (1 + TCJSWG ΔT) × (1 + V / (PBSWGS − TPBSWG ΔT))^(−MJSWGS) |
| gate-drain overlap | (CGDO + CF) × W_eff |

W_eff is the drawn width less twice DWJ (for the junction) or DWC (for the overlap), 0.42 µm for the access device. PD includes the gate edge, because the model has PERMOD = 1. The overlap is fixed because the model has CGDL = 0, and the calculation refuses a model with a bias-dependent overlap. The intrinsic gate capacitance of the off access device is left out.

The wire terms use the rules of section 4.2 and the geometry of section 4.3, for one pitch of the bitline. Capacitances are in aF, lengths in µm.

| Term | Expression |
|------|------------|
| wire area | area rule × width × pitch |
| wire fringe | fringe rule × 2 × pitch |
| neighbour coupling | sum over the facing metal1 of sidewall rule × facing length / (spacing + sidewall offset) |
| crossing lines | sum over the metal2 lines over the bitline of overlap rule × width × covered length, plus metal2 edge rule × width × edges, plus metal1 edge rule × covered length × 2 |

The wire fringe is taken to the substrate over its whole length, although part of it lands on the local interconnect and diffusion of the storage node. Over tiled_array the wire terms are scaled by 6 pitches over 4 core rows.

The hand calculation passes when it lies within 25% of the simulated figure, which is tight enough to catch a term counted twice or left out.

## 3 Results

### 3.1 bitcell_tile

The following table gives the terms of one cell of BL1 in bitcell_tile, in fF, from `python3 -m yertime.sizing.bitline --kit sky130`.

| Term | 1.8 V | 0.9 V | 0 V |
|------|------:|------:|----:|
| junction area | 0.0776 | 0.0941 | 0.1339 |
| junction field edge | 0.0225 | 0.0225 | 0.0225 |
| junction gate edge | 0.0429 | 0.0588 | 0.1001 |
| gate-drain overlap | 0.1035 | 0.1035 | 0.1035 |
| wire area | 0.0057 | 0.0057 | 0.0057 |
| wire fringe | 0.0779 | 0.0779 | 0.0779 |
| neighbour coupling | 0.0762 | 0.0762 | 0.0762 |
| crossing lines | 0.1278 | 0.1278 | 0.1278 |
| hand total | 0.5340 | 0.5665 | 0.6475 |
| hand, every contact shared (device X0 in each row) | 0.5122 | 0.5417 | 0.6157 |
| extracted wire | 0.2721 | 0.2721 | 0.2721 |
| extracted wire and model device terms | 0.5185 | 0.5510 | 0.6320 |
| simulated | 0.5184 | 0.5509 | 0.6311 |
| hand / simulated | 1.030 | 1.028 | 1.026 |

The extracted wire with the device terms of the hand equations agrees with the simulation within 0.2%, so the device terms are the ones the simulator uses. The hand wire terms add up to 0.2876 fF, 6% above the extracted wire. The access devices of BL1 are X0 and X38, which share one contact between rows 0 and 1 (0.0819 µm² and 0.81 µm each), and X42, whose contact at the top of the tile has no neighbour (0.1344 µm² and 1.48 µm).

The following table gives the extracted capacitors of BL1 per cell of bitcell_tile. The storage nodes Q and QB are those of the column's own cells.

| Other net | fF per cell |
|-----------|------------:|
| VSS and substrate | 0.0906 |
| VDD | 0.0570 |
| WL0, WL1 and WL2 | 0.0655 |
| Q of the column | 0.0443 |
| QB of the column | 0.0070 |
| BL2 | 0.0077 |
| total | 0.2721 |

### 3.2 tiled_array

The following table gives the terms of one core row of BL1 in tiled_array, in fF, from `python3 -m yertime.sizing.bitline --kit sky130 --cell tiled_array --rows 4 --pitches 6`. BL1 carries six access devices, those of the four core rows and, with their gates on VSS, those of the two dummy rows. The four core devices share contacts (0.0819 µm² and 0.81 µm each), and the two dummy devices hold the contacts at the array ends (0.1344 µm² and 1.48 µm each).

| Term | 1.8 V | 0.9 V | 0 V |
|------|------:|------:|----:|
| junction area | 0.1164 | 0.1411 | 0.2008 |
| junction field edge | 0.0337 | 0.0337 | 0.0338 |
| junction gate edge | 0.0643 | 0.0883 | 0.1501 |
| gate-drain overlap | 0.1552 | 0.1552 | 0.1552 |
| wire area | 0.0085 | 0.0085 | 0.0085 |
| wire fringe | 0.1168 | 0.1168 | 0.1168 |
| neighbour coupling | 0.1143 | 0.1143 | 0.1143 |
| crossing lines | 0.1917 | 0.1917 | 0.1917 |
| hand total | 0.8010 | 0.8497 | 0.9713 |
| extracted wire | 0.3870 | 0.3870 | 0.3870 |
| extracted wire and model device terms | 0.7566 | 0.8053 | 0.9269 |
| simulated | 0.7566 | 0.8053 | 0.9255 |
| hand / simulated | 1.059 | 1.055 | 1.049 |

The same netlist divided by its 6 pitches (`--rows 6 --pitches 6`) gives 0.5044 fF at 1.8 V, 0.5369 fF at 0.9 V and 0.6170 fF at 0 V simulated, against 0.5340 fF, 0.5665 fF and 0.6475 fF by hand (ratios 1.059, 1.055 and 1.049). The extracted wire per pitch is 0.2580 fF, and the hand wire terms are 11% above it.

## 4 Parameters and their sources

### 4.1 Access device

The access device is sky130_fd_pr__nfet_01v8 with W = 0.42 µm and L = 0.15 µm. Its parameters are read from $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, subcircuit sky130_fd_pr__nfet_01v8, bin nshort_model.48 (L from 0.15 µm to 0.18 µm, W from 0.42 µm to 0.55 µm). That file is reached through section tt of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, whose parameter files set the corner terms. CJS is sw_nsd_pw_cj of continuous/parameters_fet_tt.spice, CJSWS and CJSWGS carry the factor sw_func_nsd_pw_cj = 1, and CGDO carries the factor 1/sw_func_tox_lv_ratio = 1 of continuous/models_global.spice. The following table gives the values that the reader found.

| Parameter | Value | Parameter | Value |
|-----------|------:|-----------|------:|
| CJS | 1.35e-3 F/m² | TCJ | 7.92e-4 /K |
| MJS | 0.44 | TPB | 1.2287e-3 V/K |
| PBS | 0.729 V | TCJSW | 1e-5 /K |
| CJSWS | 3.67354e-11 F/m | TPBSW | 0 |
| MJSWS | 9e-4 | TCJSWG | 0 |
| PBSWS | 0.2 V | TPBSWG | 0 |
| CJSWGS | 2.38233e-10 F/m | TNOM | 30 °C |
| MJSWGS | 0.8 | PERMOD | 1 |
| PBSWGS | 0.95578 V | DWC, DWJ, XW | 0 |
| CGDO | 2.449068e-10 F/m | CGDL | 0 |
| CF | 1.4067e-12 F/m | | |

The drain parameters (CJD and the others) are not given, so BSIM4 uses the source values. DWJ is not given either and takes DWC.

### 4.2 Wire rules

The wire rules are read from the section extract of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, style ngspice() (the style of the sign-off extraction). The section is in microns, with capacitances in aF/µm² and aF/µm, and its side halo is 8 µm. The following table gives the rule lines.

| Use | Rule line | Value |
|-----|-----------|------:|
| wire area | defaultareacap allm1 metal1 | 25.78 aF/µm² |
| wire fringe | defaultperimeter allm1 metal1 | 40.57 aF/µm |
| neighbour coupling | defaultsidewall allm1 metal1 | 44 aF, offset 0.25 µm |
| crossing overlap | defaultoverlap allm2 metal2 allm1 metal1 | 133.86 aF/µm² |
| metal2 edge over the bitline | defaultsideoverlap allm2 metal2 allm1 metal1 | 67.05 aF/µm |
| bitline edge under metal2 | defaultsideoverlap allm1 metal1 allm2 metal2 | 48.19 aF/µm |

### 4.3 Wire geometry

The width of the bitline is yertime.cells.bitcell.plan(kit, sizes).metal_half × 2 = 230 nm, and the reader fails when the drawn line differs. The pitch is the cell height of 960 nm. The neighbours and the crossing lines are read from the drawn bitcell_tile over the middle row of BL1, which has a cell on every side. On each side and along each stretch, the nearest metal1 within the side halo is taken. The following table gives the facing metal1 of one pitch.

| Facing metal1 | Spacing, µm | Facing length, µm | Coupling, aF |
|---------------|------------:|------------------:|-------------:|
| VDD line of the cell | 0.71 | 0.96 | 44.00 |
| ground via pad at the column edge | 0.70 | 0.16 | 7.41 |
| wordline via pad at the column edge | 0.92 | 0.52 | 19.56 |
| BL2, between the pads | 2.10 | 0.28 | 5.24 |

Three metal2 lines cross one pitch of the bitline. They are the wordline (0.26 µm, two edges) and the halves of the two ground lines at the cell edges (0.13 µm and one edge each). They give 16.01 aF of overlap, 61.69 aF from the metal2 edges and 50.12 aF from the bitline edges under them.

## 5 Commands

Every figure of this datasheet comes from the following runs, from the project's root.

```
python3 -m yertime kit --kit sky130
python3 -m yertime layout --kit sky130
python3 -m yertime.xschem --kit sky130
signoff extract signoff/sram_sky130.toml bitcell_tile tiled_array
python3 -m yertime.sizing.bitline --kit sky130
python3 -m yertime.sizing.bitline --kit sky130 --cell tiled_array --rows 4 --pitches 6
python3 -m yertime.sizing.bitline --kit sky130 --cell tiled_array --rows 6 --pitches 6
```

The bitline command writes its deck and the ngspice log to build/bitline/CELL/ and prints the tables of section 3. It exits with 1 when the hand calculation lies outside 25% of the simulated figure at any bias, and with 2 on an error. Each run takes about 5 s.

## 6 Tests

tests/test_bitline.py checks the device and wire terms at one point against figures worked by hand, within 1%. It checks that a forward bias, a perimeter shorter than the gate edge and a bias-dependent overlap fail, and that a result 26% off is flagged and one 24% off passes, above and below the simulated figure. The device model reader is run on a small library with two bins, which must choose the bin by its edges and fail on a missing or garbled parameter, and on the kit library, which must give bin nshort_model.48. The wire rules are read from a small tech file and from the kit's. The extracted inputs in tests/cases/bitline are the lines on BL1 of bitcell_tile and tiled_array and the bench lines of the bitcell_tile run, each with the command that made it in its header. Garbled copies of them must fail.
