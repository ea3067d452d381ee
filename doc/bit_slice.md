# Bit slice, SKY130

## 1 Design

### 1.1 Contents

The bit slice is one bit of the demo array. It holds one array of 16 rows by 2 columns of bitcells (slice_array), the column cells of both columns and the read and write circuits of the bit, which both columns share. The shape of the array and the port list are declared in yertime/cells/bit_slice.py. The schematic is xschem/cells/bit_slice.sch.

The following table lists the instances of the schematic.

| Instance | Cell | Function |
|----------|------|----------|
| xarray | slice_array | 16 rows by 2 columns of bitcells, a dummy row cell above and below each column |
| xpre0, xpre1 | precharge | bitline precharge and equaliser of column 0 and column 1, on PRE_B |
| xmux0, xmux1 | column_mux | transmission gates from BL0 and BLB0 (BL1 and BLB1) to SBL and SBLB, on COL0 and COL0_B (COL1 and COL1_B) |
| xdriver | write_driver | pulls SBL or SBLB low from DIN while WE is high |
| xsa | sense_amp | latch on SBL and SBLB, enabled by SAE, outputs OUT and OUTB |
| xlatch | dout_latch | holds the read data on DOUT |

From the array down, the cells are stacked as Column cells, SKY130, section 1 gives them. Each column of the array has a precharge and a column mux below it, on the column pitch of the bitcell. The write driver sits under the mux of column 0. The sense amp spans both columns (Sense amplifier, SKY130, section 2.1), and the output latch spans both columns below it (Output latch, SKY130, section 1).

### 1.2 Array

slice_array is a tiled array (Edge dummies and tiled array, SKY130, section 4) of 16 rows and 2 columns with dummy rows on the top and bottom edges and no dummy column. Its ports are BL0, BLB0, BL1, BLB1, WL0 to WL15, VDD and VSS, in the order of tiled_array.port_order. The generator xschem/cells/tiled_array.py writes the schematics and symbols of tiled_array and slice_array from the shapes of yertime/primitives/tiled_array.py and yertime/cells/bit_slice.py. The dummy row cells hold their wordlines at VSS, so each bitline carries 18 cells.

### 1.3 Column mux and sense lines

The two column muxes join the selected column to one pair of sense lines, SBL and SBLB. Column c is selected with COLc high on its NMOS fingers and COLc_B low on its PMOS fingers. Only one column may be selected at a time, and the selects must change only while PRE_B is asserted, so that a precharged column meets precharged sense lines.

The write driver, the sense amp and the output latch sit on the sense lines and serve both columns. In a write, the driver pulls SBL low for DIN = 0 and SBLB low for DIN = 1, and the mux passes the low level to the bitline of the selected column. In a read, the selected cell discharges one bitline, and the mux passes the split to SBL and SBLB. The sense amp is a StrongARM latch whose input pair has its gates on SBL and SBLB (Sense amplifier, SKY130, section 1). While SAE is low, its reset devices hold OUT and OUTB at VDD, whatever the sense lines do. When SAE rises, it resolves the split on its gates at that moment, and the output on the side of the lower sense line falls. The output latch takes that fall to DOUT only while SAE is high (Output latch, SKY130, section 1), so a write, in which SAE stays low, leaves DOUT as it was.

The bitline precharge restores the sense lines through the mux of the selected column. The sense amp loads the sense lines only with the gates of its input pair.

The inner nets BL0, BLB0, BL1, BLB1, SBL, SBLB, OUT and OUTB carry these names in the schematic and in the layout (PROBES in yertime/cells/bit_slice.py), so that benches can probe them as v(xdut.sbl) after extraction too.

### 1.4 Schematic generator

xschem/cells/bit_slice.py writes bit_slice.sch and bit_slice.sym. It reads PORTS and the pins of each symbol by name and labels every pin with its net, so a change of a part's port list reaches the slice on the next run. A pin with no net stops the generator, and so does a port or probe net that lands on no pin. SAE drives both the sense amp and the output latch.

## 2 Ports

The following table lists the ports of bit_slice in netlist order, the order of PORTS, of bit_slice.sym and of the sign-off configuration. Section 3.3 gives where each lies.

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| WL0 to WL15 | metal2 | input | wordlines of rows 0 to 15 of both columns |
| PRE_B | metal2 | input | precharge of both columns, active low |
| COL0 | metal3 | input | select of column 0, NMOS fingers of its mux |
| COL0_B | metal3 | input | select of column 0, PMOS fingers of its mux, active low |
| COL1 | metal3 | input | select of column 1, NMOS fingers of its mux |
| COL1_B | metal3 | input | select of column 1, PMOS fingers of its mux, active low |
| WE | metal2 | input | write enable |
| DIN | metal4 | input | write data |
| SAE | metal1 | input | sense enable, active high |
| DOUT | metal2 | output | read data, held from one read to the next |
| VDD | metal4 | supply | all cells |
| VSS | metal4 | ground | all cells and the wordlines of the dummy rows |

## 3 Layout

### 3.1 Floor plan

The layout is generated by yertime/cells/bit_slice.py. It places every part as an instance of its own cell, with their outlines abutting, and draws only the routes between them. The slice is two bitcell columns wide (11.380 µm for the present bitcell) and 72.725 µm tall. The following table gives the parts from the bottom edge up.

| Part | Instance | Lower edge | Height | Placement |
|------|----------|------------|--------|-----------|
| dout_latch | latch | 0 | 14.920 µm | mirrored in x when the outputs of the sense amp would otherwise cross |
| sense_amp | sa | 14.920 µm | 25.220 µm | spans both columns |
| write_driver | driver | 40.140 µm | 6.510 µm | under the mux of column 0, the second column left empty |
| column_mux | mux0, mux1 | 46.650 µm | 5.520 µm | column 1 mirrored in x |
| precharge | pre0, pre1 | 52.170 µm | 3.275 µm | column 1 mirrored in x |
| slice_array | array | 55.445 µm | 17.280 µm | 16 rows, a dummy row above and below |

The array is drawn by the tiled-array generator with dummy rows on its top and bottom edges and no dummy columns, because slices abut side by side in the demo array. The bitlines run straight down on first metal from the array through the precharge into the mux. The sense lines SBL and SBLB leave the mux of column 0 at the bitline positions, pass through the write driver on first metal and enter the sense amp at its top edge. The sense-line tracks of the two muxes meet at the shared column edge on second metal, which makes the 2:1 mux.

### 3.2 Routes

The slice draws three kinds of routes above the parts, on third and fourth metal, which no part uses.

- Column selects. The select lines of each mux stop inside the cell. Four tracks on third metal (COL0, COL1, COL0_B, COL1_B from the bottom) cross the whole slice over the mux, and a fourth-metal jog joins each track to the select line of its own column through a via stack. The tracks reach both side edges, so that abutting slices share them.
- Sense-amp outputs. OUT and OUTB leave the sense amp on second metal at its SAE line. A third-metal route runs from each across to the latch input of the same name and down to it. The latch is mirrored in x, because on the present cells the two outputs of the sense amp lie in the other order from the latch inputs, and the routes then do not cross.
- SAE, DIN and supplies. SAE is tapped from the sense amp's first-metal line and from the latch's second-metal SAE line, each at the first place from the left edge where its via stack clears the wiring of that part, both left of the output routes. Two fourth-metal risers and a third-metal jog at the shared edge of the two parts join the taps, at x = 1.500 µm on the sense amp and x = 0.315 µm on the latch in the present cells. DIN leaves the write driver through a via stack and runs down on fourth metal to the bottom edge. VDD and VSS run on two fourth-metal straps from the bottom edge. The VDD strap is tapped on each supply line of the latch, the sense amp, the write driver and the mux, and on a second-metal jumper that joins the four VDD lines of the array where they end in the precharge. The VSS strap is tapped on the same parts and on every ground line of the array, because the bitcell joins the ground lines above and below it only through the substrate.

Write-driver lines WE, VDD and VSS are carried across the empty second column on second metal, so that abutting slices join them. Every via stack has the tile sizes and enclosures of the kit's rules (the `stack` function), and metals between the ends of a stack are padded to their least area.

### 3.3 Ports and probes

The following table gives the layer and place of each port.

| Port | Layer | Place |
|------|-------|-------|
| WL0 to WL15 | metal2 | the wordlines of the array, across the slice |
| PRE_B | metal2 | across the precharge |
| COL0, COL1, COL0_B, COL1_B | metal3 | tracks across the mux |
| WE | metal2 | across the write driver |
| DIN | metal4 | bottom edge |
| SAE | metal1 | across the sense amp |
| DOUT | metal2 | bottom edge |
| VDD, VSS | metal4 | straps from the bottom edge |

The inner nets BL0, BLB0, BL1, BLB1, SBL, SBLB, OUT and OUTB carry labels in the top cell, so that benches can probe them after extraction.

## 4 Bench slice_rw

### 4.1 Circuit

The bench xschem/benches/slice_rw.sch holds one bit_slice (xdut) at transistor level and is generated by xschem/benches/slice_rw.py from the timing and the operations of yertime/measure/slice_rw.py. VDD comes from {vdd}. WL0 and WL15 are pulsed by pwl sources, and WL1 to WL14 are held at 0 V. PRE_B, COL0, COL0_B, COL1, COL1_B, WE and DIN come from pwl sources, and every edge takes 50 ps. DOUT carries 20 fF, the load that the output latch is specified for.

The cells of rows 0 and 15 start with the complement of the first bit written to them, so that every write flips its cell. The cells of rows 1 to 14 start with the parity of their row, the dummy rows hold 0, and the output latch starts with Q at 0 V, the complement of the first read.

### 4.2 Sense enable

SAE comes from a behavioural source of the bench. It rises once SBL and SBLB are sae_split apart (0.1 V) inside a read window and falls when the window closes. The following table gives its parts.

| Part | Definition |
|------|------------|
| Bapart | V = abs(v(xdut.sbl) - v(xdut.sblb)) |
| Vwindow | 1 V from the rise of the wordline to its fall, in reads only |
| Bset | V = u(v(window) - 0.5) * max(u(v(apart) - sae_split), u(v(fired) - 0.5)) |
| Rfired, Cfired | 1 kΩ and 15 fF from set to fired |
| Bsae | V = {vdd} * v(fired) |

The second term of Bset holds the source high once it has fired, so that a split that shrinks after SAE rises cannot pull SAE down again. The RC of 15 ps smooths both edges. SAE rose in 34 ps to 36 ps from 10% to 90% of VDD in the runs of section 5, and fell below 0.1 VDD 65 ps after the window closed.

### 4.3 Cycle

Every operation takes one cycle of 7 ns. A cycle starts as PRE_B rises and ends with the precharge that follows its access. The first cycle starts at 1 ns, after a precharge from 0 ns. The following table gives the events of a cycle.

| Time in the cycle | Event |
|-------------------|-------|
| 0 | PRE_B rises, the precharge ends |
| 0.10 ns | the wordline of the row rises, WE rises in a write, the read window opens in a read |
| 1.45 ns | sample (a) of a read |
| 1.50 ns | the wordline and WE fall, the read window closes and SAE falls |
| 1.65 ns | PRE_B falls, once the wordline and SAE are low |
| 1.75 ns | COL0 to COL1_B and DIN move to the next operation, while PRE_B is low |
| 6.95 ns | sample (b) of a read, sample (c) of a write that follows a read |
| 7.00 ns | the next cycle starts |

These are the rules of Review of the changed plan, finding 14 (Design review table, section 4.2). PRE_B is asserted only after the wordline and SAE have fallen, SAE falls before PRE_B, and the column select changes only while PRE_B is asserted.

The cycle was chosen at ss_hot (1.62 V, 125 °C). The column benches restore a full-swing bitline in less than 300 ps and write a cell in less than 600 ps at every corner and supply (Column cells, SKY130, section 5.2). The cycle was set while the slice still carried the isolation sense amp, which restored its outputs through the mux and took 2.50 ns to do so at ss_hot (section 5.6). The access of 1.4 ns and the precharge of 5.35 ns left 1.0 ns over the slowest write and 1.8 ns over that restore. The StrongARM sense amp resets its own outputs, and the precharge then restores only the bitlines and the sense lines. One run at ss_hot took 32 s on one core.

### 4.4 Sequence

The sequence writes a checkerboard into rows 0 and 15 of both columns and reads each cell back after its write. It then writes the complement into all four cells and reads the four cells again. Every cell is therefore written both ways, and DOUT changes in both directions. The following table gives the 16 operations, the start of each cycle and the expected DOUT at each sample.

| Operation | Start | Kind | Row | Column | Data | Samples, expected DOUT |
|-----------|-------|------|-----|--------|------|------------------------|
| 1 | 1 ns | write | 0 | 0 | 1 | none |
| 2 | 8 ns | read | 0 | 0 | 1 | (a) 9.45 ns and (b) 14.95 ns, 1 |
| 3 | 15 ns | write | 0 | 1 | 0 | (c) 21.95 ns, 1 |
| 4 | 22 ns | read | 0 | 1 | 0 | (a) 23.45 ns and (b) 28.95 ns, 0 |
| 5 | 29 ns | write | 15 | 0 | 0 | (c) 35.95 ns, 0 |
| 6 | 36 ns | read | 15 | 0 | 0 | (a) 37.45 ns and (b) 42.95 ns, 0 |
| 7 | 43 ns | write | 15 | 1 | 1 | (c) 49.95 ns, 0 |
| 8 | 50 ns | read | 15 | 1 | 1 | (a) 51.45 ns and (b) 56.95 ns, 1 |
| 9 | 57 ns | write | 0 | 0 | 0 | (c) 63.95 ns, 1 |
| 10 | 64 ns | write | 0 | 1 | 1 | (c) 70.95 ns, 1 |
| 11 | 71 ns | write | 15 | 0 | 1 | (c) 77.95 ns, 1 |
| 12 | 78 ns | write | 15 | 1 | 0 | (c) 84.95 ns, 1 |
| 13 | 85 ns | read | 0 | 0 | 0 | (a) 86.45 ns and (b) 91.95 ns, 0 |
| 14 | 92 ns | read | 0 | 1 | 1 | (a) 93.45 ns and (b) 98.95 ns, 1 |
| 15 | 99 ns | read | 15 | 0 | 1 | (a) 100.45 ns and (b) 105.95 ns, 1 |
| 16 | 106 ns | read | 15 | 1 | 0 | (a) 107.45 ns and (b) 112.95 ns, 0 |

### 4.5 Sampling and figures

DOUT is sampled (a) while SAE is high at the end of each read, (b) at the end of each read cycle, after SAE has fallen and the precharge has run, and (c) at the end of each write cycle that follows a read, where DOUT must still hold the last read data. The sequence gives 8 reads with two samples each and 7 writes after the first read, or 23 samples. A sample is wrong when a 1 is below 0.9 VDD or a 0 is above 0.1 VDD.

The deck writes slice_rw.txt with DOUT, SAE, the sources, SBL, SBLB, OUT and OUTB. The post script `python3 -m yertime.measure slice_rw` reads it and prints wrong_bits, the count of wrong samples, and samples, the count of samples taken. It prints nothing, and exits with an error, unless all of the following hold.

- Each source holds the level of its operation in the middle of each access, so the bench drives the rows, columns and data of the table in section 4.4.
- While PRE_B is below 0.9 VDD, WL0, WL15 and SAE are below 0.1 VDD, and no select lies between 0.1 VDD and 0.9 VDD while PRE_B is above 0.1 VDD.
- 50 ps before each cycle starts, SBL, SBLB, OUT and OUTB are at 0.95 VDD or more, and each pair is at most 10 mV apart. A precharge that is too short for the corner therefore voids the run.
- SAE is at 0.9 VDD or more at sample (a) of every read, so the split reached its trigger, and SAE stays below 0.1 VDD through every write cycle.

The row slice_errors of signoff/sram_sky130.toml requires wrong_bits to be 0 at tt, ss_hot and ff_cold. The slice test is short and runs at the typical corner and the two extreme corners.

## 5 Figures

### 5.1 Extracted slice

The figures of this section come from the extracted slice with the StrongARM sense amp and the output latch with its SAE input, on commit e9fb754, made with the following commands.

```
python3 -m yertime kit --kit sky130
python3 -m yertime layout --kit sky130
python3 xschem/benches/slice_rw.py
python3 -m yertime.xschem --kit sky130
signoff run build/dev/slice.toml --only drc,lvs,pex
signoff sim signoff/sram_sky130.toml slice_rw --corner tt,ss_hot,ff_cold -j 3
```

build/dev/slice.toml is a scratch configuration that includes the limits file and lists bit_slice alone. The slice is clean in Magic's full rules and the kit's KLayout deck, its LVS matches, and the extraction gives 310.7 fF of wiring. The following table gives the bench. The split is SBL minus SBLB in magnitude when SAE crosses VDD/2, over the eight reads of each run, read from slice_rw.txt by linear interpolation.

| Corner | wrong_bits | samples | Split at SAE |
|--------|------------|---------|--------------|
| tt | 0 | 23 | 108.4 mV to 112.3 mV |
| ss_hot | 0 | 23 | 107.4 mV to 118.4 mV |
| ff_cold | 0 | 23 | 100.8 mV to 118.6 mV |

The row slice_errors is met at all three corners, and the post script accepted every run, so the precharge restored the sense lines and the sense-amp outputs before every access. The split lies just above the 100 mV trigger of the bench's SAE source, which is the split that the read was asked to resolve.

### 5.2 First read with the isolation sense amp

The slice was first simulated with the sense amp that passed the sense lines to its latch nodes through two isolation devices, and with the output latch without an SAE input. Every read failed. That sense amp was replaced (Sense amplifier, SKY130, section 1.4), and the output latch gained its SAE input (Output latch, SKY130, section 1). Sections 5.3 to 5.8 keep the runs that found the faults.

On the extracted slice of commit d11a16a, with the same bench, the post script refused the runs at tt and ss_hot, because the precharge did not restore the sense lines and the outputs in time (SBL at 1.584 V after the 5.35 ns precharge at ss_hot), and ff_cold gave 13 wrong samples of 23.

### 5.3 Runs on the schematic

`signoff sim` refuses a bench whose cell has no [[cell]] entry, and the entry came with the layout. The runs on the schematic therefore came from a scratch configuration, build/scratch/slice_sky130.toml, which includes the project's configuration and adds one entry.

```
include = "signoff/sram_sky130.toml"

[[cell]]
name   = "bit_slice"
ports  = "WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B COL0 COL0_B COL1 COL1_B WE DIN SAE DOUT VDD VSS"
layout = ""
```

Every run of sections 5.4 to 5.7 is on the schematic of commit 850cf48, with the isolation sense amp and the output latch without SAE. The runs were made with the following commands.

```
python3 -m yertime kit --kit sky130
python3 -m yertime.xschem --kit sky130
signoff sim build/scratch/slice_sky130.toml slice_rw --corner tt,ss_hot,ff_cold --schematic -j 2
signoff sim build/scratch/slice_sky130.toml slice_rw --corner tt,ss_hot,ff_cold --schematic -j 2 --at sae_split=0.15,0.2,0.25,0.3,0.4
```

### 5.4 Bench as specified

The following table gives the figures of the first command, with SAE at a 100 mV split.

| Corner | wrong_bits | samples | Wrong samples |
|--------|------------|---------|---------------|
| tt | 13 | 23 | (a) and (b) of the four reads of 1, (c) of operations 3, 9, 10, 11 and 12 |
| ss_hot | 13 | 23 | the same |
| ff_cold | 13 | 23 | the same |

The row slice_errors is not met on the schematic. DOUT stays at its initial 0 through the whole sequence at all three corners. Every read resolves to the level that the output latch already holds, so every read of 1 is wrong at (a) and (b), and the five writes that follow a read of 1 find DOUT at 0 at (c).

The following table gives the separation of the sense lines and of the sense-amp outputs when SAE crosses VDD/2, over the eight reads of each run, signed so that a positive value favours the right data.

| Corner | SAE at VDD/2 after the wordline starts to rise | SBL minus SBLB | OUT minus OUTB |
|--------|------|------|------|
| tt | 63 to 65 ps | 277 to 337 mV | 6.7 to 11.6 mV |
| ss_hot | 78 ps | 221 to 229 mV | 4.9 to 14.3 mV |
| ff_cold | 53 ps | 311 to 321 mV | 9.6 to 14.2 mV |

The sense lines pass 100 mV 39 ps (ff_cold) to 62 ps (ss_hot) after the wordline starts to rise, and by the time SAE reaches VDD/2 they are 220 mV to 340 mV apart. OUT and OUTB follow the sense lines only through the 0.84 µm input devices of the sense amp, which load them with the latch devices and the inputs of the output latch. They are only 5 mV to 14 mV apart as SAE rises, and the latch resolves against them in every read of 1. Note that the sense lines of the schematic carry no wiring, which makes their fall faster than in the drawn slice.

### 5.5 Trigger sweep

The following table gives wrong_bits of the second command, with the trigger split sae_split raised in steps.

| sae_split | tt | ss_hot | ff_cold |
|-----------|----|--------|---------|
| 0.10 V | 13 | 13 | 13 |
| 0.15 V | 13 | 13 | 13 |
| 0.20 V | 13 | 0 | 13 |
| 0.25 V | 3 | 0 | 13 |
| 0.30 V | 0 | 0 | 0 |
| 0.40 V | 0 | 0 | 0 |

All reads were right at ss_hot from a trigger of 0.2 V, with OUT and OUTB 28 mV to 37 mV apart as SAE crossed VDD/2, and at tt and ff_cold from 0.3 V, with 50 mV to 91 mV. The sense lines were then 330 mV (ss_hot) to 940 mV (ff_cold) apart. At a trigger of 0.25 V, OUT and OUTB were 34 mV to 41 mV apart, and one read failed at tt and all four reads of 1 at ff_cold. With the trigger at 0.3 V, the bench reads and writes without error at all three corners, so the failures of section 5.4 come from the read timing and not from the sequence or the sampling.

### 5.6 Restore and write in the slice

The following table gives the restore and write times of the slice, from the decks of the runs at a trigger of 0.3 V with the bitlines, the storage nodes and the latch nodes added to their written traces, at the worst operation of each run.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| all four bitlines at 0.95 VDD, after PRE_B at VDD/2 | 1.36 ns | 1.74 ns | 1.10 ns |
| SBL, SBLB, OUT and OUTB at 0.95 VDD, after PRE_B starts to fall | 1.95 ns | 2.50 ns | 1.59 ns |
| OUT and OUTB within 10 mV, after PRE_B starts to fall | 2.81 ns | 3.55 ns | 2.33 ns |
| write, wordline at VDD/2 to the written node at VDD/2 | 200 ps | 390 ps | 120 ps |

The restore of the slice is set by the sense-amp output that a read left at 0 V, which recharges from the sense line through the input device of the sense amp. The bitlines follow, because the selected column shares its charge with the sense lines. At ss_hot the sense-amp outputs take 2.50 ns to reach 0.95 VDD, about eight times the 300 ps that a bitline alone takes.

### 5.7 Writes with the output latch without SAE

The output latch of commit 850cf48 had no SAE input, and it saw OUT and OUTB whenever SAE was low. In a write, the sense amp passes the low sense line to OUT or OUTB through its PMOS input device, which stops at 0.85 V (ss_hot) to 0.97 V (ff_cold). The low node of the output latch then rises to 0.50 V (tt), 0.59 V (ss_hot) and 0.60 V (ff_cold) in the writes whose data differ from DOUT, and falls back when the write ends. With the trigger at 0.3 V, none of the 7 samples (c) is wrong at the three corners. The write-through failure that an unenabled latch could show did not occur in these runs, but the margin is about a third of VDD. The five wrong samples (c) of section 5.4 follow from the reads that failed, not from the writes.

### 5.8 Comparison

The DOUT levels that the post script takes from slice_rw.txt by linear interpolation were compared once with `meas tran find v(dout) at=` at the 23 sample times, added to the deck of the tt run at a trigger of 0.3 V and run again with ngspice. The two agreed within 0.3 µV at every sample, with DOUT at each rail where the table of section 4.4 expects it, and both gave 0 wrong samples. The same comparison on the tt run at 0.1 V agreed within 0.1 pV and gave 13 wrong samples in both.

## 6 Tests

tests/test_slice_rw.py checks the post script. It builds the transient of an ideal slice from the table of operations and expects 0 wrong samples of 23, and it counts the 23 samples by hand (8 reads twice and 7 writes after the first read). A sample is moved just past 0.9 VDD and 0.1 VDD at a read while SAE is high, a read after SAE, a write after a read of 1 and a write after a read of 0, at 1.62 V and 1.98 V, and one wrong sample is counted only past each level. A latch that follows every write gives 4 wrong samples, the writes of operations 3, 7, 9 and 12, as counted by hand.

The same module checks that the post refuses a read whose SAE never fires, SAE in a write, PRE_B falling while the wordline or SAE is high, a select that moves while PRE_B is high, swapped wordline or select sources, a source between the levels, a sense-line or output pair 11 mV apart in either order (9 mV passes) or at 0.949 VDD (0.951 VDD passes), a short transient, a time that does not ascend and a missing trace. A missing, unterminated, garbled or renamed slice_rw.txt makes the post exit with 1 and print nothing. The two recorded runs of tests/cases/slice_rw (tt at 0.1 V and at 0.3 V, thinned by thin.py to the rows that a straight line cannot replace within 5 mV) must give 13 and 0 wrong samples.

The expected bits are checked against the sources of the bench. The test reads the pwl sources and the initial states of xschem/benches/slice_rw.sch, replays them on a memory of the four cells and requires the table of operations, data and read results to come back. Swapping the WL0 and WL15 sources or the column sources makes the replay differ. The test also checks that every cell is written both ways and starts at the complement of its first write, and that DOUT moves both ways.

tests/test_bit_slice_schematic.py checks that the committed schematics and symbols of tiled_array, slice_array, bit_slice and slice_rw equal what their generators write, that the banners name the generator, and that the symbols follow the declared port order. It netlists bit_slice and requires the instances and nets of section 1.1, with every probe net present. The latch's line must read `xlatch OUT OUTB SAE DOUT VDD VSS dout_latch`, and a latch pin with no net stops the generator. slice_array must hold 32 bitcells on their own bitlines and wordlines and 4 dummy row cells. tests/test_ports.py checks the port order of bit_slice in its layout, schematic and sign-off entry, as for every registered cell, and the subcircuit port order of slice_array, which is a part of the slice and no cell of its own.

tests/test_bit_slice.py checks the layout plan. The parts must abut from the latch up with column 1 mirrored, the slice must be two bitcell columns wide, and the array must hold 18 rows of two columns of bitcells and dummy row cells only. Every probe must be labelled over paint of its own. The latch must be mirrored when the outputs of the sense amp would cross, and kept when a latch with OUT and OUTB swapped lies in order. A part one grid step too narrow and a mux whose select lines leave no room for the four tracks are refused. Every via stack from each metal to each higher one, along either axis, must give each via its tile and the enclosures of the kit's rules, with the metals between the ends at their least area, and levels out of order are refused. The select tracks must cross the slice at their spacing, each select must reach the select line of its own column through one via and one jog, every ground line of the array must carry a via to the VSS strap, and the two output routes must not overlap. The SAE tap must skip a place where its pad would come within the spacing of a part's metal, find none where no place is clear, and join the sense amp's SAE line to the latch's through two risers and a jog.

### 6.1 Fault

The fault edge_dummies_missing_slice (tests/faults/edge_dummies_missing_slice.patch) draws the slice's array without its lower dummy row. Applied to a copy, with bit_slice rebuilt, the own check edge_dummies flags the bottom edge of both columns, at (2.845, 55.445) µm and (8.535, 55.445) µm on the present cells, with "no dummy beyond the core".
