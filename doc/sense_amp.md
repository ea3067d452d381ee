# Sense amplifier, SKY130

## 1 Design

### 1.1 Circuit

The sense amplifier is a StrongARM latch. Its schematic is xschem/cells/sense_amp.sch, and its sizes are the [sense_amp] table of sizes/sky130.toml. While SAE is low, the tail is off and four PMOS reset devices hold OUT, OUTB and the inner nodes X and Y at VDD. When SAE rises, the reset devices turn off and the tail pulls the sources of the NMOS input pair (TAIL) down. The input devices discharge X and Y at rates set by their gates, the NMOS latch pair then discharges OUT and OUTB, and the cross-coupled inverters resolve the difference. The side whose input gate is higher falls.

The input device gated by BLB (input_blb) sits under OUT, and the input device gated by BL (input_bl) sits under OUTB. When BL is above BLB, Y falls faster than X, OUTB falls and OUT returns to VDD. OUT therefore resolves high when BL is above BLB as SAE rises, as with the previous circuit (section 1.4). Once resolved, OUT and OUTB are complementary and full swing until SAE falls.

The bitlines see only the gates of the input pair. The split that the latch decides on is the split on these gates as SAE rises, and the bitlines carry no load from the latch nodes or from the output latch.

The following table lists the ports. Their order is the order of the netlist, of xschem/cells/sense_amp.sym and of the sign-off configuration.

| Port | Direction | Function |
|------|-----------|----------|
| BL   | inout | bitline, gate of input_bl |
| BLB  | inout | complement bitline, gate of input_blb |
| SAE  | input | sense enable, active high |
| OUT  | output | high when BL was above BLB as SAE rose, high while SAE is low |
| OUTB | output | complement of OUT once resolved, high while SAE is low |
| VDD  | supply | PMOS sources and n-well |
| VSS  | ground | tail source and substrate |

### 1.2 Devices

The following table gives the devices and their sizes. Each pair has one sizes key for both devices, except the input pair, whose devices have keys of their own (input_bl and input_blb, equal in the design), so that the fault sa_input_4x of section 8.1 can widen one of them.

| Device | Type | Drain | Gate | Source | Sizes key | Width | Length |
|--------|------|-------|------|--------|-----------|-------|--------|
| tail | NMOS | TAIL | SAE | VSS | tail | 24.0 µm | 0.15 µm |
| input_blb | NMOS | X | BLB | TAIL | input_blb | 32.0 µm | 0.25 µm |
| input_bl | NMOS | Y | BL | TAIL | input_bl | 32.0 µm | 0.25 µm |
| latch_n_a | NMOS | OUT | OUTB | X | latch_n | 16.0 µm | 0.15 µm |
| latch_n_b | NMOS | OUTB | OUT | Y | latch_n | 16.0 µm | 0.15 µm |
| latch_p_a | PMOS | OUT | OUTB | VDD | latch_p | 15.0 µm | 0.15 µm |
| latch_p_b | PMOS | OUTB | OUT | VDD | latch_p | 15.0 µm | 0.15 µm |
| reset_out | PMOS | OUT | SAE | VDD | reset_output | 1.0 µm | 0.15 µm |
| reset_outb | PMOS | OUTB | SAE | VDD | reset_output | 1.0 µm | 0.15 µm |
| reset_x | PMOS | X | SAE | VDD | reset_inner | 1.0 µm | 0.15 µm |
| reset_y | PMOS | Y | SAE | VDD | reset_inner | 1.0 µm | 0.15 µm |

The NMOS bodies are on VSS and the PMOS bodies on VDD. The summed gate area is 29.5 µm². The schematic draws each device with the generic symbols xschem/devices/nfet.sym and pfet.sym as one finger of the whole width. The layout draws the pairs and the tail in fingers (section 4.2), which the LVS of signoff merges back.

### 1.3 Outputs while SAE is low

Both outputs are high while SAE is low, through the reset devices, whatever the bitlines do. A write, which pulls one sense line to ground with SAE low, leaves OUT and OUTB at VDD (section 7). The output latch of the bit slice sees both inputs high outside a read, and it takes the data only when one output falls after SAE has risen.

As SAE rises, both outputs first fall together before the latch separates them. In the bench of section 5.2 on the extracted cell, the output that wins dips to 1.01 V at ss_hot and 1.62 V, 112 ps after SAE crosses VDD/2, and to 1.05 V at tt and 1.80 V, before it returns to VDD. A circuit that loads OUT and OUTB must not take this common dip for a decision.

### 1.4 Why the latch behind isolation devices was replaced

The previous sense amp passed BL to OUT and BLB to OUTB through two 0.84 µm PMOS isolation devices while SAE was low, and its latch nodes carried about 40 fF each (13 µm and 5.5 µm latch devices). In the bit slice the 16-row sense lines split at about 2.5 mV/ps, and the latch nodes lagged far behind them through the isolation devices. On the schematic, SBL and SBLB stood 220 mV to 340 mV apart when SAE, fired at a 100 mV split, crossed VDD/2, but OUT and OUTB only 5 mV to 14 mV. Every read returned the data that the output latch held, 13 wrong samples of 23 at tt, ss_hot and ff_cold (Bit slice, SKY130, section 5.2).

The extracted slice on commit d11a16a did no better (`signoff sim signoff/sram_sky130.toml slice_rw --corner tt,ss_hot,ff_cold -j 2`). The following table gives its figures, with the separations read from slice_rw.txt over the eight reads when SAE crossed VDD/2, signed so that a positive value favours the right data.

| Corner | SBL minus SBLB | OUT minus OUTB | wrong_bits |
|--------|----------------|----------------|------------|
| tt | 134 mV to 161 mV | −6.1 mV to 17.5 mV | no value, run refused |
| ss_hot | 115 mV to 136 mV | −61.9 mV to 63.3 mV | no value, run refused |
| ff_cold | 150 mV to 178 mV | 5.5 mV to 11.2 mV | 13 of 23 |

The post script refused the runs at tt and ss_hot, because the precharge did not restore the sense lines and the outputs in time. At ss_hot SBL stood at 1.584 V at the end of the 5.35 ns precharge of operation 3, and at tt OUT and OUTB stood 10 mV apart at the end of the same precharge, so the outputs at ss_hot started the reads from unequal levels. The isolation devices restored the sense-amp outputs through the mux, and in every write they passed the pulled-down sense line to OUT or OUTB, which fell to 0.92 V at ss_hot.

A latch whose inputs are gates has none of these faults. Section 7 gives the slice with the StrongARM latch.

## 2 Offset estimate

### 2.1 Input pair by Pelgrom

yertime.sizing.pelgrom reads the kit's mismatch terms and gives the offset sigma of an NMOS pair as the root of two times the threshold sigma of one device. The following table gives that estimate for the input pair beside the sigma of the 40 mismatch samples of the row sa_offset_sigma. The estimates come from `python3 -m yertime.sizing.sense_amp --kit sky130` on commit 5908812, the sigmas from sections 6.2 and 6.4.

| Netlist | Input pair by Pelgrom | Sigma of 40 samples | Ratio |
|---------|-----------------------|---------------------|-------|
| schematic, one finger of 32 µm a device | 2.049 mV | 9.71 mV | 4.74 |
| layout, four fingers of 8 µm a device | 2.141 mV | 9.83 mV | 4.59 |

The input pair alone does not account for the offset. The ratio lies well outside a factor of 1.5 either way, which would catch a factor of two. Section 2.2 shows that the NMOS latch pair sets the offset, and that the estimate of all three pairs agrees with the samples.

### 2.2 All three pairs

The share of each pair in the offset is simulated, because the latch pairs reach the input through the dynamics of the latch. The sa_offset bench of section 5.1 is run at tt and 1.8 V with the threshold of one device raised by 20 mV (delvto of the kit device), and the flip point over 20 mV gives the offset per threshold shift. The estimate is the quadrature sum over the pairs of the offset per shift times the root of two times the device's threshold sigma. For sky130_fd_pr__nfet_01v8 the random term sits in swx_vth and delvto scales it by the finger's geometry factor, read by yertime.sizing.pelgrom. For sky130_fd_pr__pfet_01v8 the random term sits in delvto with no geometry factor.

The following table gives the estimate (`python3 -m yertime.sizing.sense_amp --kit sky130`, commit 5908812). The column "as drawn" takes the threshold sigma of four fingers of a quarter of the width, as the layout draws each device.

| Pair | Offset per threshold shift | Device sigma, schematic | Share, schematic | Device sigma, as drawn | Share, as drawn |
|------|----------------------------|-------------------------|------------------|------------------------|-----------------|
| input | 1.162 | 1.449 mV | 2.382 mV | 1.514 mV | 2.489 mV |
| latch_n | −1.950 | 3.080 mV | 8.494 mV | 3.445 mV | 9.501 mV |
| latch_p | −0.025 | 3.904 mV | 0.138 mV | 3.904 mV | 0.138 mV |
| total | | | 8.823 mV | | 9.822 mV |

The following table compares the totals with the sigma of 40 samples.

| Netlist | Estimate | Sigma of 40 samples | Ratio |
|---------|----------|---------------------|-------|
| schematic | 8.823 mV | 9.71 mV (section 6.4) | 1.10 |
| extracted layout | 9.822 mV | 9.83 mV (section 6.2) | 1.00 |

The NMOS latch pair holds 93% of the variance. At the common mode of a precharged bitline, the input devices work with a gate overdrive above 1 V once the tail has pulled TAIL down, and they pass into the linear region as X and Y fall, so they give little gain before the latch pair takes over. A shift of the latch pair's threshold therefore reaches the input at 1.95 times its value, and a shift of an input device at 1.16 times. The input pair is wide and long (32 µm by 0.25 µm) to hold its own share small and to lower its current density, which lowers the weight of the latch pair. A share of the latch pair below the input pair's would need a latch pair several times larger, whose gate capacitance on OUT and OUTB would miss the row sa_resolve. tests/test_sense_amp_sizing.py runs the 40 samples on the schematic and holds the ratio of the sigma to the estimate within a factor of 1.5 either way.

### 2.3 The sizing module

yertime/sizing/sense_amp.py gives the estimate of section 2.2 and the resolve time of the schematic at the 15 points of the row sa_resolve, for the [sense_amp] table of the sizes file (`python3 -m yertime.sizing.sense_amp --kit sky130`, or `--estimate` for the estimate alone). Its decks include the cell netlisted by xschem with its sizes as parameter names, and the control blocks of the two benches of section 5. The search over latch sizes of the previous circuit was retired with that circuit, and its tests with it. The sizes of section 1.2 were chosen on the extracted cell (section 3).

## 3 Sizing after extraction

### 3.1 Method

The sizes were first screened on the schematic with the sizing module of section 2.3, for a slowest resolve time near 200 ps and an estimate below 10 mV. Each candidate was then drawn, and the rows were run on the extracted cell with the following commands.

1. `python3 -m yertime kit --kit sky130 && python3 -m yertime.xschem --kit sky130 && python3 -m yertime layout --kit sky130 sense_amp`
2. `signoff run build/scratch/sa.toml --only drc,lvs`, a configuration that includes signoff/sram_sky130.limits.toml and lists the sense amp alone.
3. `signoff sim signoff/sram_sky130.toml sa_offset --corner tt --samples 0`, the offset without mismatch, as a screen for the balance of OUT and OUTB.
4. `signoff sim signoff/sram_sky130.toml sa_resolve -j 2`, at the points of the row, or at 1.62 V alone for a screen.
5. `signoff sim signoff/sram_sky130.toml sa_offset --corner tt --samples 40 -j 2`, the rows sa_offset_sigma and sa_offset_bound.

### 3.2 Attempts

The following table gives the attempts on the extracted cell. Widths are in µm, and the input pair is 32 µm by 0.25 µm in all of them. "Offset at tt" is the offset without mismatch, and "Bounds" gives mean − 3 sigma and mean + 3 sigma of 40 samples.

| Attempt | Commit | tail | latch_n | latch_p | Drawing | Offset at tt | Slowest resolve | Sigma | Bounds |
|---------|--------|------|---------|---------|---------|--------------|-----------------|-------|--------|
| 1 | ca093e6 | 12 | 12 | 10 | PMOS pair with end dummies on OUT, OUT rising on both sides | −75.5 mV | 242.32 ps, ss_hot 1.62 V | | |
| 2 | copy of 1 | 12 | 12 | 10 | as 1, OUT rising on one side | −71.5 mV | 242.55 ps, ss_hot 1.62 V | | |
| 3 | copy of 2 | 12 | 12 | 10 | PMOS pair in segments with a drain at each end | +21.0 mV | 284.07 ps, ss_hot 1.62 V | | |
| 4 | cbc1f61 | 24 | 16 | 15 | as 3 | +17.25 mV | 240.00 ps, ss_hot 1.62 V | 10.15 mV | −15.64 mV, +45.28 mV |
| 5 | af37522 | 24 | 16 | 15 | as 4, OUT rising on both sides | +3.75 mV | 231.42 ps, ss_hot 1.62 V | 10.36 mV | −29.97 mV, +32.19 mV |
| 6 | copy of a8ba894 | 24 | 16 | 15 | as 5, SAE jumpers beside OUTB | +21.25 mV | 244.49 ps, ss_hot 1.62 V | | |
| 7 | 9fa6d34 | 24 | 16 | 15 | as 5, SAE jumpers beside OUT | −7.0 mV | 225.25 ps, ss_hot 1.62 V | 9.83 mV | −37.82 mV, +21.17 mV |

Attempt 7 is kept. The copies of attempts 2, 3 and 6 are not committed, and attempts 1, 2, 3 and 6 ran the resolve bench at 1.62 V alone. Attempt 2 also moved the Y track of input_bl to its top slot. In attempt 1 the dummies of the PMOS pair loaded OUT with 4.7 µm² more junction than OUTB, and the second OUT riser moved the offset by 4 mV only. The DRC of attempt 3 found a spacing fault of second metal at the PMOS pair, which cbc1f61 mended. Commit 60ce66c moved the NMOS rows up by 60 nm, to keep the via pads of the gate lines above the line of section 4.4. Run again on a8ba894, after this move, the layout of attempt 5 gave a sigma of 9.89 mV and bounds of −27.44 mV and +31.89 mV.

The following findings come from the table.

- The latch is sensitive to the loads of OUT and OUTB and to their coupling to nodes that move. On the extracted netlist of attempt 3 at tt without mismatch, a capacitor of 1 fF added from OUT to ground moved the offset by −8.75 mV, one on OUTB by +8.25 mV, one on X by −6.5 mV and one on Y by +6.0 mV. The same capacitors changed the slowest resolve time by −6 ps (OUT), +9.5 ps (OUTB), −5 ps (X) and +6 ps (Y), because the bench lets OUT win. These runs added the capacitors to copies of the extracted netlist and are not committed.
- The PMOS pair of matched_pair (Primitives, SKY130) puts its two end dummies and both end diffusions on one drain. On OUT they added 4.7 µm² of junction area over OUTB, which offset the latch by −75 mV (attempt 1). Segments with a drain at each end balance the diffusions (attempt 3) and cost 42 ps, because OUTB, which falls in the bench, lost its light load.
- A wider tail gives the most speed. On the same extracted netlist, a tail 1.5 times wider took 22 ps off the slowest point, a PMOS latch pair 1.5 times wider 7 ps, while an NMOS latch pair 1.5 times wider added 4.5 ps and an input pair 1.5 times wider 13 ps.
- SAE couples into the output beside which its jumpers rise (section 4.4). Attempt 5 had its jumpers 1 µm from the OUT risers. Jumpers beside OUTB (attempt 6) moved the offset without mismatch by +17.5 mV and slowed the bench by 13 ps, and jumpers 0.41 µm from the OUT risers (attempt 7) moved it by −10.75 mV and sped the bench by 6 ps.

### 3.3 Chosen sizes

Attempt 7 meets the three rows on the extracted cell. The slowest resolve time is 225.25 ps against 250 ps, the sigma 9.83 mV against 12 mV, and mean ± 3 sigma lies from −37.82 mV to +21.17 mV against ±60 mV. The sizes are those of section 1.2.

## 4 Layout

### 4.1 Floorplan

The layout is generated by yertime/cells/sense_amp.py from the [sense_amp] table of sizes/sky130.toml. The cell spans the two columns of the 2:1 mux, twice the width of the bitcell's plan, which is 11.380 µm on the present bitcell. It is 25.220 µm tall. The following table gives the bands from the bottom edge up, in µm.

| Band | y | Contents |
|------|---|----------|
| VSS rail | 0.145 to 0.375 | bottom side of the P-tap ring, widened across the cell |
| gate lines | 0.645 to 1.585 | BL and BLB lines to the side lanes (0.705 to 0.845), SAE lines from the tail bars (0.985 to 1.125), the gate bars of the input row (1.325 to 1.555) |
| input row | 1.715 to 13.715 | tail finger, half of input_blb, input_bl, other half of input_blb, tail finger; the tail fingers are 12 µm tall and stand beside the latch row |
| NMOS latch row | 10.715 to 14.715 | half of latch_n_a, latch_n_b, other half of latch_n_a, over the input pair |
| OUTB line | 15.245 to 15.475 | first metal over the gate bars of latch_n_a |
| P-tap ring | 0.135 to 15.885 | around both rows, x = 1.450 to 9.930 |
| SAE line | 16.015 to 16.335 | first metal across the cell |
| reset row | 17.180 to 18.615 | reset_x, reset_outb, reset_out and reset_y, their gate bars joined above them on SAE |
| PMOS latch row | 19.525 to 23.275 | four segments of one latch_p_a and one latch_p_b finger |
| N-tap ring | 16.300 to 24.585 | with its n-well across the cell |
| VDD rail | 24.165 to 24.395 | top side of the N-tap ring, widened across the cell |
| BL and BLB | 24.535 to 25.220 | first-metal stubs up to the top edge |

The n-well, the SAE line and both rails run across the whole width, so that they merge with those of the next bit. Every other shape keeps half the spacing of its layer from the cell edges: 0.135 µm for diffusion, 0.070 µm for metal and 0.635 µm between the n-well and the top edge. The height is set by the input fingers, 8 µm tall, and the latch fingers, 4 µm tall.

### 4.2 Pairs

The following table gives how the devices are drawn. A segment is one diffusion. The nets name the straps of a segment from the left.

| Devices | Segments from the left | Nets of each segment | Gate bars |
|---------|------------------------|----------------------|-----------|
| tail | two, one finger of 12 µm each, at the ends of the input row | VSS, TAIL and TAIL, VSS | below, SAE |
| input_blb, input_bl | half of input_blb, input_bl, other half of input_blb; two, four and two fingers of 8 µm | TAIL, X, TAIL and TAIL, Y, TAIL, Y, TAIL | below, BLB and BL |
| latch_n_a, latch_n_b | half of latch_n_a, latch_n_b, other half of latch_n_a; two, four and two fingers of 4 µm | OUT, X, OUT and OUTB, Y, OUTB, Y, OUTB | latch_n_a above (OUTB), latch_n_b below (OUT) |
| latch_p_a, latch_p_b | four segments of one A and one B finger of 3.75 µm, in the order AB, BA, AB, BA | OUT, VDD, OUTB or OUTB, VDD, OUT | A below (OUTB), B above (OUT) |
| resets | one finger of 1 µm each | drain and VDD | above, all on SAE |

Both NMOS pairs and the PMOS pair are in common centroid. The fingers of each device's two halves, or of its four segments, have the centroid of the other device's fingers, which is the middle of the cell. The segments of the latch row stand over those of the input row at the same strap pitch (0.53 µm), so that the X straps of input_blb and latch_n_a run straight up on first metal. The Y straps of input_bl and latch_n_b are joined by second-metal jumpers between their tracks, which cross the gate bar of latch_n_b.

The NMOS latch row carries three second-metal lines: Y in the lowest contact slot, out to the Y lane on the right, X in the second slot, out to the X lane on the left, and OUT in the highest slot. The OUTB straps of latch_n_b rise on first metal to a line over the gate bars of latch_n_a. OUT rises on second metal on both sides of the PMOS pair and OUTB in the middle, across the SAE line, to the three tracks of the PMOS row (OUTB, VDD and OUT from the bottom). The reset devices stand under these risers and under the X and Y lanes, so that each riser lands on the drain of its reset device.

### 4.3 Ports

The following table lists the ports of the layout.

| Port | Layer | Position | Direction |
|------|-------|----------|-----------|
| BL | metal1 stub, 0.23 µm wide | top edge, centred at x = 1.165 µm | inout |
| BLB | metal1 stub, 0.23 µm wide | top edge, centred at x = 4.525 µm | inout |
| SAE | metal1 line across the cell | y = 16.015 µm to 16.335 µm | input |
| OUT | metal2 riser across the SAE line | x = 8.190 µm | output |
| OUTB | metal2 riser across the SAE line | x = 5.690 µm | output |
| VDD | metal1 rail across the cell | y = 24.165 µm to 24.395 µm | supply |
| VSS | metal1 rail across the cell | y = 0.145 µm to 0.375 µm | ground |

The positions of BL and BLB are read from the bitcell's plan. They lie at the bitline positions of the first column of the bit, so that the sense lines of the write driver above meet them end to end. BL reaches the input pair through a second-metal lane at the left edge and BLB through one at the right edge. OUT lies to the right of OUTB. The layout labels the inner nets X, Y and TAIL on second metal, for benches that probe them after extraction.

### 4.4 Room for the level above

The bit slice drops vias onto the sense amp from above. The plan refuses a layout that leaves them no room, and tests/test_sense_amp_layout.py checks the same clearances.

- Each of OUT and OUTB has no other second metal within 0.14 µm of a via2 pad of 0.28 µm by 0.37 µm centred on its pin.
- The VDD rail and the VSS rail carry no other first or second metal within 0.3 µm either side of x = 5.21 µm (VDD) and x = 6.47 µm (VSS), where the slice's fourth-metal straps tap them through via stacks, and within the metal spacing above and below the rail.
- The SAE line carries no second metal from x = 1.220 µm to 2.650 µm and from 8.730 µm to 10.160 µm. The slice drops its SAE stack there, left of its output routes, and with the present cells the stack lies at x = 1.500 µm.
- The lowest second metal lies 0.645 µm above the bottom edge, above the line of 0.615 µm kept for the output latch below, whose VDD rail and output pins reach its top edge. The VSS rail lies at 0.145 µm to 0.375 µm.
- The n-well keeps 0.635 µm from the top edge, where the write driver above keeps its own n-well 0.635 µm inside its bottom edge.

The SAE jumpers from the SAE line to the gate bars of the reset devices rise beside the OUT risers, just clear of the OUT pin's pad, because SAE couples into the output beside its jumpers (section 3.2).

### 4.5 Devices after extraction

Magic extracts 30 devices from the layout. The following table gives them by kind.

| Devices | Count | Width | Length |
|---------|-------|-------|--------|
| tail fingers | 2 | 12.00 µm | 0.15 µm |
| input_blb fingers | 4 | 8.00 µm | 0.25 µm |
| input_bl fingers | 4 | 8.00 µm | 0.25 µm |
| latch_n_a fingers | 4 | 4.00 µm | 0.15 µm |
| latch_n_b fingers | 4 | 4.00 µm | 0.15 µm |
| latch_p_a fingers | 4 | 3.75 µm | 0.15 µm |
| latch_p_b fingers | 4 | 3.75 µm | 0.15 µm |
| reset devices | 4 | 1.00 µm | 0.15 µm |

The LVS of signoff merges the parallel fingers and matches 11 devices and 7 ports against the schematic. The extracted wiring adds 15.62 fF to OUT, 12.60 fF to OUTB, 10.38 fF to X and 10.30 fF to Y. OUT carries more wiring than OUTB by design: the two OUT risers and the SAE jumpers beside them balance the coupling of OUT to X and TAIL, which fall when SAE rises.

## 5 Benches

### 5.1 Offset

xschem/benches/sa_offset.sch drives BL and BLB from ideal sources, with the common mode of a precharged bitline pair. For a signed split ΔV = BL − BLB, the higher input stays at VDD and the lower one sits |ΔV| below it. SAE rises from 0 V to VDD at 200 ps in 20 ps, and each output carries 16 fF, the input of the output latch (section 5.3). The latch is read 1 ns after SAE rises.

The bench runs one ngspice process for each mismatch sample. It alters the two bitline sources between transients, so the sample holds for the whole search. The search first runs the two ends of its range, 512 mV either side of a centre 0.125 mV above zero, and then halves the range twelve times, which leaves the flip inside a bracket of 0.25 mV. Two more transients at the middle of the bracket plus and minus 2 mV confirm the flip. Each transient appends one row to sa_offset.txt (kind, split_mv, out_start, outb_start, out_end, outb_end).

The post script `python3 -m yertime.measure sa_offset` (yertime/measure/offset.py) prints offset_mv, the middle of the bracket. It prints nothing and exits with status 1 when any of the following holds.

- OUT or OUTB lies more than 0.05 VDD from VDD between 100 ps and 190 ps, before SAE rises. The previous circuit's outputs followed the bitlines here, and the check now requires the reset.
- An output pair has not resolved at the end, one at 0.8 VDD or more and the other at 0.2 VDD or less.
- The two range ends give the same decision (the flip lies outside the range) or swapped ones.
- A decision is out of order with the split, or the bracket is wider than 0.5 mV.
- The confirming run at the flip plus 2 mV does not give OUT high, or the one at the flip minus 2 mV does not give OUT low.

### 5.2 Resolve time

xschem/benches/sa_resolve.sch holds BL at VDD and BLB 60 mV below it, with the SAE edge and the loads of the offset bench. It writes v(sae), v(bl), v(blb), v(out) and v(outb) at a step of at most 1 ps to sa_resolve.txt. The post script `python3 -m yertime.measure sa_resolve` (yertime/measure/resolve.py) prints resolve_ps, the time from SAE at VDD/2 to OUT − OUTB = 0.9 VDD. It prints nothing when the outputs stray more than 0.05 VDD from VDD while SAE is below 0.1 VDD, when OUTB wins, when the outputs never come 0.9 VDD apart, or when they do not end at 0.8 VDD or more and 0.2 VDD or less.

The row sa_resolve of signoff/sram_sky130.toml holds resolve_ps to 250 ps at the five corners and at 1.62 V, 1.80 V and 1.98 V.

### 5.3 Output load

The load on each output is the input of the output latch. It was taken from the latch's extracted netlist (`signoff extract signoff/sram_sky130.toml dout_latch`, build/extracted/dout_latch.spice on commit d11a16a). A deck with the kit's tt models at 27 °C drove OUT of the extracted latch from VDD to 0 V in 50 ps and back, with OUTB at VDD and 20 fF on DOUT, and integrated the current of the source. The charge over VDD gave 12.26 fF when the latch keeps its state and 16.11 fF when OUT falling flips it, in which QB rises against the gate and wiring of OUT. The ss and ff models gave 15.83 fF and 16.38 fF for the flip. Both benches set 16 fF on each output, the load of a falling output in a read that changes DOUT. This deck was run by hand and is not committed.

The Output latch datasheet (Output latch, SKY130, sections 1.3 and 6) gives a second figure. Each input carries 8.5 µm of gate width and 4.37 fF (OUT) or 4.53 fF (OUTB) of wiring, and its unit inverter takes 1.946 fF per µm of gate width, which gives 20.9 fF. The simulated 16.11 fF is 0.77 times this figure. The fan-out figure of the unit inverter counts the gate charge at the delay point rather than over the whole swing, so it lies above the charge of a full swing.

## 6 Results after extraction

The figures of this section come from the commands of section 3.1 on commit 9fa6d34, which simulate the netlist that Magic extracts from the layout, with the capacitance of the wiring and without its resistance.

### 6.1 Layout checks

The following table gives the checks of the layout (`signoff run build/scratch/sa_slice.toml --only drc,lvs,pex`, a configuration that includes signoff/sram_sky130.limits.toml and lists sense_amp and bit_slice).

| Check | Result |
|-------|--------|
| DRC, Magic full rules and KLayout deck | no violation |
| LVS | 11 devices and 7 ports match |
| sense_amp.area_um2 | 287.004 µm², 11.380 µm by 25.220 µm |
| sense_amp.wiring_fF | 75.17 fF |
| guard_ring check (`python3 -m yertime.checks guard_ring --kit sky130 sense_amp`) | clean |

### 6.2 Offset over 40 mismatch samples

The following table gives the offset over the 40 mismatch samples of the rows sa_offset_sigma and sa_offset_bound (`signoff sim signoff/sram_sky130.toml sa_offset --corner tt --samples 40 -j 2`).

| Figure | Value | Limit |
|--------|-------|-------|
| mean | −8.33 mV | |
| sigma (row sa_offset_sigma) | 9.83 mV | at most 12 mV |
| mean − 3 sigma (row sa_offset_bound) | −37.82 mV | at least −60 mV |
| mean + 3 sigma (row sa_offset_bound) | 21.17 mV | at most 60 mV |
| least and greatest sample | −37.75 mV, 17.75 mV | |
| offset without mismatch | −7.0 mV | |

Both rows are met, with 2.17 mV of margin on the sigma and 22.18 mV on the lower bound. Note that the sigma of 40 samples has a standard error of about 11%.

### 6.3 Resolve time

The following table gives resolve_ps at the 15 points of the row sa_resolve (`signoff sim signoff/sram_sky130.toml sa_resolve -j 2`).

| Corner | 1.62 V | 1.80 V | 1.98 V |
|--------|--------|--------|--------|
| tt | 188.14 ps | 158.03 ps | 139.54 ps |
| ss_hot | 225.25 ps | 192.09 ps | 171.25 ps |
| ff_cold | 147.17 ps | 122.87 ps | 108.40 ps |
| sf_cold | 190.89 ps | 154.11 ps | 132.08 ps |
| fs_hot | 201.75 ps | 174.26 ps | 156.93 ps |

The row sa_resolve is met at all 15 points. The slowest point is ss_hot at 1.62 V, 225.25 ps against the limit of 250 ps.

### 6.4 Schematic

The schematic carries no junction or wiring capacitance. The following table gives its figures beside those of the extracted cell (`signoff sim signoff/sram_sky130.toml sa_offset --corner tt --schematic --samples 40 -j 2` and `signoff sim signoff/sram_sky130.toml sa_resolve --schematic -j 2`, commit 5908812).

| Figure | Schematic | Extracted |
|--------|-----------|-----------|
| offset sigma, 40 samples | 9.71 mV | 9.83 mV |
| mean − 3 sigma, mean + 3 sigma | −30.13 mV, 28.12 mV | −37.82 mV, 21.17 mV |
| slowest resolve, ss_hot 1.62 V | 173.16 ps | 225.25 ps |
| fastest resolve, ff_cold 1.98 V | 83.30 ps | 108.40 ps |

The extracted cell is 1.30 times slower at its slowest point, mostly through the junctions and wiring on OUT, OUTB, X and Y.

## 7 Bit slice

The row slice_errors (Bit slice, SKY130, section 4.5) requires 0 wrong DOUT samples at tt, ss_hot and ff_cold, with SAE fired at a 100 mV split on SBL and SBLB. The following table gives the runs on the extracted slice with the output latch of that commit, which had no SAE input (`python3 xschem/benches/slice_rw.py`, `python3 -m yertime.xschem --kit sky130`, then `signoff sim signoff/sram_sky130.toml slice_rw --corner tt,ss_hot,ff_cold -j 2`, commit 9fa6d34). The separations and levels are read from slice_rw.txt of each run by linear interpolation.

| Figure | tt | ss_hot | ff_cold |
|--------|----|--------|---------|
| wrong_bits of 23 samples | 0 | 0 | 0 |
| SAE at VDD/2 after the wordline starts to rise | 112 ps to 132 ps | 172 ps to 192 ps | 92 ps to 102 ps |
| SBL minus SBLB when SAE crosses VDD/2 | 108.8 mV to 113.3 mV | 108.0 mV to 117.3 mV | 101.8 mV to 117.2 mV |
| least OUT or OUTB in a write cycle | 1.784 V | 1.609 V | 1.957 V |
| slowest restore of SBL, SBLB, OUT and OUTB to 0.95 VDD after PRE_B falls | 1.28 ns | 1.65 ns | 1.04 ns |

The row slice_errors is met at all three corners, and the post script accepted every run: the sense lines and the outputs stood at VDD, each pair within 0.2 mV, at the end of every precharge. The split when SAE crosses VDD/2 lies just above the trigger of 100 mV, as the bench's SAE source gives it, and the latch decides on this split. The outputs fall by at most 1.2% of VDD in a write, and the restore after a write is set by the bitlines alone. The previous circuit restored its outputs through the mux and did not finish within the precharge of 5.35 ns at ss_hot (section 1.4).

The same commit gave the slice 814.977 µm² and a clean LVS (`signoff run build/scratch/sa_slice.toml --only drc,lvs,pex`), with one DRC fault at the SAE stack that stood alone because that output latch had no SAE pin. With the output latch that takes SAE, on commit e9fb754, the slice is clean in DRC, LVS and extraction and reads without error at the three corners, with the split at SAE between 100.8 mV and 118.6 mV (Bit slice, SKY130, section 5.1).

Note that the gates of the input pair load the sense lines more than the isolation devices did, so SAE fires 20 ps to 70 ps later after the wordline rises than on commit d11a16a, whose SAE crossed VDD/2 82 ps to 102 ps (tt), 102 ps to 172 ps (ss_hot) and 66 ps to 82 ps (ff_cold) after it. The trace of the bench holds a point every 10 ps, so these times are read to about 10 ps.

## 8 Faults

### 8.1 sa_input_4x

tests/faults/sa_input_4x.patch sets input_blb_width to 128000 in the sizes table, four times input_bl_width, which widens the input device gated by BLB in the schematic and the layout alike. The fault was applied to a copy of commit 5908812 and run as its [[fault]] entry runs, with its build command and then `signoff sim signoff/sram_sky130.toml sa_offset --corner tt --samples 40 -j 2`. The following table gives the offset.

| Figure | Value | Limit |
|--------|-------|-------|
| offset without mismatch | +119.25 mV | |
| sigma | 5.22 mV | at most 12 mV |
| mean − 3 sigma | 102.29 mV | at least −60 mV |
| mean + 3 sigma | 133.61 mV | at most 60 mV |
| least and greatest sample | 104.50 mV, 127.00 mV | |

The row sa_offset_bound fails with the fault. Mean + 3 sigma lies 73.61 mV beyond the upper limit, and even mean − 3 sigma lies 42.29 mV beyond it. The wider device discharges X faster, so OUT falls first unless BL is well above BLB. The row sa_offset_sigma still holds.

### 8.2 guard_ring_missing_sense_amp

tests/faults/guard_ring_missing_sense_amp.patch leaves the P-tap ring out of the shapes of yertime/cells/sense_amp.py. Applied to a copy of commit 5908812, `python3 -m yertime layout --kit sky130 sense_amp` and then `python3 -m yertime.checks guard_ring --kit sky130 sense_amp` exit with 1 and flag all 8 NMOS diffusions (the two tail fingers and the six segments of the two NMOS pairs) as not enclosed by a closed P-tap ring. Without the fault the check reports the cell clean.

## 9 Tests

The following table gives what each test module checks.

| Module | Checks |
|--------|--------|
| tests/test_sense_amp_layout.py | width of two columns, bitline stubs at 1.165 µm and 4.525 µm, ports and rails, half spacings of rings and well, devices in the ring of their type, common centroid of the three pairs, X and Y straps over each other, PMOS segments with a drain at each end, one input device widened alone, room for the via2 pads and the supply stacks, metal in the way refused and metal just clear accepted, sizes that do not split into fingers, a missing size, the guard_ring check and the extracted devices |
| tests/test_sense_amp_schematic.py | ports, devices and sizes of the netlist, equal pairs, one input device widened alone, the bench decks with 16 fF on each output |
| tests/test_sense_amp_offset.py | the flip point of the post script, outputs at VDD before SAE within 0.05 VDD either way, outputs that follow the bitlines refused, and a recorded run of the extracted cell (sample 1 at tt, −16.25 mV) |
| tests/test_sense_amp_resolve.py | the resolve time by hand, the reset within 0.05 VDD of VDD, outputs that follow the bitlines refused, and a recorded run of the extracted cell (tt and 1.8 V, 158.03 ps) |
| tests/test_sense_amp_sizing.py | the threshold sigma of one device, the shares and the Pelgrom estimate of the input pair by hand, unequal input devices in either order, the parametric netlist, the decks, the points of the row, the slowest point in either order, and the estimate against 40 samples of the schematic within a factor of 1.5 |
| tests/test_device.py | tracks in chosen contact slots and slots refused |
