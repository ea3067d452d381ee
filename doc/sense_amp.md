# Sense amplifier, SKY130

## 1 Design

### 1.1 Circuit

The sense amplifier is a cross-coupled latch whose inputs reach it through a pair of isolation devices. Its schematic is xschem/cells/sense_amp.sch, and its sizes are the [sense_amp] table of sizes/sky130.toml. While SAE is low, the PMOS input devices connect BL to OUT and BLB to OUTB, and the NMOS tail device is off. OUT and OUTB therefore follow the bitlines. When SAE rises, the input devices turn off and the tail turns on. The cross-coupled inverters then amplify the split that OUT and OUTB hold, and the side that started higher resolves to VDD while the other falls to VSS.

OUT resolves high when BL is above BLB as SAE rises. Once resolved, OUT and OUTB are complementary and full swing. The bitlines see only the off input devices while the latch swings, so the latch does not pull the bitlines with its output swing.

The following table lists the ports. Their order is the order of the netlist, of xschem/cells/sense_amp.sym and of the sign-off configuration.

| Port | Direction | Function |
|------|-----------|----------|
| BL   | inout | bitline, passed to OUT while SAE is low |
| BLB  | inout | complement bitline, passed to OUTB while SAE is low |
| SAE  | input | sense enable, active high |
| OUT  | output | high when BL was above BLB as SAE rose |
| OUTB | output | complement of OUT |
| VDD  | supply | PMOS sources and n-well |
| VSS  | ground | tail source and substrate |

### 1.2 Devices

The following table gives the devices and the sizes written by the sizing search of section 3 (`python3 -m yertime.sizing.sense_amp --kit sky130 --write`, commit a30415f). Each device is drawn with the generic symbols xschem/devices/nfet.sym and pfet.sym as one finger of the whole width.

| Device | Type | Drain | Gate | Source | Sizes key | Width | Length |
|--------|------|-------|------|--------|-----------|-------|--------|
| input_a | PMOS | OUT | SAE | BL | input_a | 0.84 µm | 0.15 µm |
| input_b | PMOS | OUTB | SAE | BLB | input_b | 0.84 µm | 0.15 µm |
| latch_p_a | PMOS | OUT | OUTB | VDD | latch_p | 2.00 µm | 0.15 µm |
| latch_p_b | PMOS | OUTB | OUT | VDD | latch_p | 2.00 µm | 0.15 µm |
| latch_n_a | NMOS | OUT | OUTB | TAIL | latch_n | 5.00 µm | 0.25 µm |
| latch_n_b | NMOS | OUTB | OUT | TAIL | latch_n | 5.00 µm | 0.25 µm |
| tail | NMOS | TAIL | SAE | VSS | tail | 3.00 µm | 0.15 µm |

The PMOS bodies are on VDD and the NMOS bodies on VSS. The summed gate area is 3.802 µm². The input devices have keys of their own (input_a_width, input_b_width and their lengths), equal in the design, so that the fault sa_input_4x of section 5.4 widens one of them in the table and the schematic and the layout change together.

### 1.3 Outputs while SAE is low

Both outputs are high while SAE is low. Each sits at the level of its bitline, which is VDD after the precharge and falls by at most the split before SAE rises. A circuit that loads OUT and OUTB, such as the output latch, must take them only while SAE is high.

Note that the latch nodes and the load on OUT and OUTB hang on the bitlines while SAE is low, so the read path must count them in the bitline capacitance. When SAE falls, the low output shares its charge with its bitline until the precharge restores both.

## 2 Layout hand-over

The layout is drawn from this schematic and the sizes table with the matched_pair and guard_ring primitives (Primitives, SKY130). The input pair, the NMOS latch pair and the PMOS latch pair are each two devices in common-centroid order. The NMOS devices sit in a P-tap ring and the PMOS devices in an N-tap ring.

The following table gives how each pair maps onto a drawn pair.

| Pair | Common node | Drawn as |
|------|-------------|----------|
| latch_n_a, latch_n_b | source TAIL | matched_pair as it stands, with DA = OUT, DB = OUTB, GA = OUTB, GB = OUT, S = TAIL |
| latch_p_a, latch_p_b | source VDD | a PMOS form of matched_pair, in an N-tap ring |
| input_a, input_b | gate SAE only | two fingers a device in the order A BB A, with the diffusion broken between A and B, because the two devices share no source or drain |

A common-centroid pair needs two fingers a device, so no paired device is narrower than two fingers of the least width (0.84 µm). The input devices are two fingers of 0.42 µm each.

The cell spans the two columns of the 2:1 mux, 11.380 µm on the present bitcell. This bounds the fingers that a row of devices can hold, since the fingers are vertical and set the width of a row by their count. A pair of n fingers a device at length L, with one dummy at each end and its ring, spans (2n + 2)(L + 0.28 µm) + 1.36 µm across the row (the outline of matched_pair.plan). The following table gives the spans of the two latch pairs at two fingers a device, from matched_pair.plan with these finger sizes.

| Pair | Fingers a device | Finger | Across the row | Along the column |
|------|------------------|--------|----------------|------------------|
| latch_n | 2 | 2.50 µm by 0.25 µm | 4.540 µm | 4.760 µm |
| latch_p (NMOS outline) | 2 | 1.00 µm by 0.15 µm | 3.940 µm | 3.260 µm |

At L = 0.25 µm a row of 11.380 µm holds at most eight fingers a device in one pair. The latch_n and latch_p pairs at two fingers a device fit side by side within the width.

Note that the schematic holds one finger of the whole width, while the layout holds two fingers of half the width. The kit's NMOS mismatch term grows as the finger narrows, so two fingers of 2.50 µm give a threshold sigma of 4.335 mV a latch_n device against 3.965 mV for one finger of 5.00 µm (yertime.sizing.pelgrom). With the sensitivities of section 3.2 the estimate of the drawn cell is 5.87 mV, against 5.37 mV for the schematic. The kit's PMOS mismatch term does not depend on the finger, so the PMOS pairs keep their figures.

## 3 Sizing

### 3.1 Method

yertime/sizing/sense_amp.py sizes the latch pairs and the tail. The threshold sigma of one device comes from the kit's mismatch terms in libs.tech/combined. The section tt_mm sets MC_MM_SWITCH = 1 and mismatch_factor = 1, which is the section that signoff loads for a mismatch sample, with one fixed seed a sample. For sky130_fd_pr__nfet_01v8 the random term sits in swx_vth, with sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356 mV µm over the square root of W L, and delvto scales it by the finger's geometry factor. This part is read by yertime.sizing.pelgrom. For sky130_fd_pr__pfet_01v8 the random term sits in delvto itself, with sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856 mV µm over the square root of W L and no geometry factor.

The share of each pair in the input-referred offset is simulated rather than taken as one, because the latch pairs reach the input through the dynamics of the latch. The sa_offset bench is run at tt and 1.8 V with the threshold of one device of the pair raised by 20 mV (delvto of the kit device), and the flip point over 20 mV gives the offset per threshold shift. The estimate is the quadrature sum over the three pairs of the offset per shift times the square root of 2 times the device sigma.

The target for the offset sigma is 6 mV, half the limit of the row sa_offset_sigma. The sign-off judges the sigma of 40 samples, whose standard error is 1/√78 of the sigma, so the estimate must lie at or below 6 mV / (1 + 1/√78) = 5.39 mV. The resolve time must stay at or below 0.9 of the row sa_resolve, 225 ps, at each of its 15 corner and supply points.

The search takes 684 candidates: latch_n widths from 2.50 µm to 7.00 µm in steps of 0.25 µm, latch_n lengths of 0.20 µm, 0.25 µm and 0.30 µm, latch_p widths of 1.0 µm, 1.5 µm, 2.0 µm and 3.0 µm, and tail widths of 2 µm, 3 µm and 4 µm. The input devices stay at two least-width fingers, because they only pass the bitlines before SAE. A pilot of five candidates is run at every point and for every pair. Every candidate is then estimated with the least pilot sensitivities and timed at the pilot's slowest point. The candidates that pass are confirmed four at a time in order of gate area, each with its own sensitivities and at all 15 points, and the first that meets both targets is kept. The decks include the cell netlisted by xschem with its sizes as parameter names, and the control blocks of the two benches of section 4.

### 3.2 Estimate

The following table gives the estimate of the chosen sizes (`python3 -m yertime.sizing.sense_amp --kit sky130 --estimate`, commit a30415f).

| Pair | Device threshold sigma | Offset per threshold shift | Share of the offset sigma |
|------|------------------------|----------------------------|---------------------------|
| input | 16.497 mV | −0.025 | 0.583 mV |
| latch_n | 3.965 mV | −0.950 | 5.327 mV |
| latch_p | 10.692 mV | −0.025 | 0.378 mV |
| total | | | 5.372 mV |

The NMOS latch pair sets the offset. Its gates start at the bitline levels with the PMOS devices off, so its threshold difference reaches the input almost at full weight. The PMOS latch pair turns on only once the split has grown, and the input pair is off while the latch decides.

### 3.3 Search

The following table gives the short list of the search (`python3 -m yertime.sizing.sense_amp --kit sky130 --write`, 74 s with two ngspice processes). The pilot's slowest point was sf_cold at 1.62 V, where 73 of the 300 candidates within the estimate resolved in time.

| latch_n | latch_p | tail | Gate area | Estimate | Slowest resolve | Result |
|---------|---------|------|-----------|----------|-----------------|--------|
| 5.00 µm by 0.25 µm | 2.0 µm | 2.0 µm | 3.652 µm² | 5.44 mV | 228.5 ps at ss_hot 1.62 V | fails both |
| 6.50 µm by 0.20 µm | 2.0 µm | 2.0 µm | 3.752 µm² | 5.88 mV | 219.1 ps at ss_hot 1.62 V | fails the estimate |
| 5.25 µm by 0.25 µm | 2.0 µm | 2.0 µm | 3.777 µm² | 5.29 mV | 233.8 ps at ss_hot 1.62 V | fails the resolve time |
| 5.00 µm by 0.25 µm | 2.0 µm | 3.0 µm | 3.802 µm² | 5.37 mV | 214.5 ps at sf_cold 1.62 V | chosen |

Note that the second candidate was the choice of an earlier version of the search, which held the estimate itself to 6 mV. Its 40 samples gave a sigma of 6.45 mV, above the target, and the estimate now keeps the margin of section 3.1.

## 4 Benches

### 4.1 Offset

xschem/benches/sa_offset.sch drives BL and BLB from ideal sources, with the common mode of a precharged bitline pair. For a signed split ΔV = BL − BLB, the higher input stays at VDD and the lower one sits |ΔV| below it, so the common mode is VDD − |ΔV|/2. SAE rises from 0 V to VDD at 200 ps in 20 ps, and each output carries 3 fF, the input of the output latch. The latch is read 1 ns after SAE rises.

The bench runs one ngspice process for each mismatch sample. It alters the two bitline sources between transients, so the sample holds for the whole search. The search first runs the two ends of its range, 512 mV either side of a centre 0.125 mV above zero, and then halves the range twelve times, which leaves the flip inside a bracket of 0.25 mV. The centre is off zero, because a matched latch stays metastable at a split of exactly zero. Two more transients at the middle of the bracket plus and minus 2 mV confirm the flip. Each transient appends one row to sa_offset.txt (kind, split_mv, out_start, outb_start, out_end, outb_end).

The post script `python3 -m yertime.measure sa_offset` (yertime/measure/offset.py) prints offset_mv, the middle of the bracket. It prints nothing and exits with status 1 when any of the following holds.

- OUT or OUTB lies more than 0.05 VDD from its bitline level between 100 ps and 190 ps, before SAE rises.
- An output pair has not resolved at the end, one at 0.8 VDD or more and the other at 0.2 VDD or less.
- The two range ends give the same decision (the flip lies outside the range) or swapped ones.
- A decision is out of order with the split, or the bracket is wider than 0.5 mV.
- The confirming run at the flip plus 2 mV does not give OUT high, or the one at the flip minus 2 mV does not give OUT low.

One run takes 0.86 s to 0.89 s on one core at tt (`taskset -c 0 ngspice -b run.sp`, three times in the folder of sample 1 of the run of section 5.1), within the cap of 4 s.

### 4.2 Resolve time

xschem/benches/sa_resolve.sch holds BL at VDD and BLB 60 mV below it, with the SAE edge and the loads of the offset bench. It writes v(sae), v(bl), v(blb), v(out) and v(outb) at a step of at most 1 ps to sa_resolve.txt. The post script `python3 -m yertime.measure sa_resolve` (yertime/measure/resolve.py) prints resolve_ps, the time from SAE at VDD/2 to OUT − OUTB = 0.9 VDD. It prints nothing when the outputs stray more than 0.05 VDD from the bitlines while SAE is below 0.1 VDD, when OUTB wins, when the outputs never come 0.9 VDD apart, or when they do not end at 0.8 VDD or more and 0.2 VDD or less. One run takes 0.23 s on one core at sf_cold and 1.62 V.

The row sa_resolve of signoff/sram_sky130.toml holds resolve_ps to 250 ps at the five corners and at 1.62 V, 1.80 V and 1.98 V.

## 5 Results on the schematic

### 5.1 Offset over 40 mismatch samples

The following table gives the offset over the 40 mismatch samples of the sign-off configuration (`signoff sim signoff/sram_sky130.toml sa_offset --schematic --corner tt --samples 40 -j 2`, commit a30415f).

| Figure | Value | Limit |
|--------|-------|-------|
| mean | −0.63 mV | |
| sigma (row sa_offset_sigma) | 5.91 mV | at most 12 mV |
| mean − 3 sigma (row sa_offset_bound) | −18.36 mV | at least −60 mV |
| mean + 3 sigma (row sa_offset_bound) | 17.11 mV | at most 60 mV |
| least and greatest sample | −18.50 mV, 9.75 mV | |
| estimate of section 3.2 | 5.37 mV | |
| sigma over the estimate | 1.10 | within 1/1.5 and 1.5 |

The sigma meets the design target of 6 mV. tests/test_sense_amp_sizing.py runs the same 40 samples and holds the ratio of the sigma to the estimate within a factor of 1.5 either way.

### 5.2 Second method

Every run of sa_offset ends with the two confirming transients of section 4.1, so each of the 40 samples above resolved to opposite outputs 2 mV above and 2 mV below its flip. The following table gives the confirming rows of sample 1 (tests/cases/sense_amp/good/sa_offset.txt, from the run of section 5.1), whose flip lies at 3.00 mV.

| Split | OUT at the end | OUTB at the end | Decision |
|-------|----------------|-----------------|----------|
| 5.00 mV | 1.800 V | 0.32 µV | OUT high |
| 1.00 mV | 0.36 µV | 1.800 V | OUT low |

### 5.3 Resolve time

The following table gives resolve_ps at the 15 corner and supply points (`signoff sim signoff/sram_sky130.toml sa_resolve --schematic -j 2`, commit a30415f).

| Corner | 1.62 V | 1.80 V | 1.98 V |
|--------|--------|--------|--------|
| tt | 191.60 ps | 161.42 ps | 143.16 ps |
| ss_hot | 212.38 ps | 184.76 ps | 167.14 ps |
| ff_cold | 172.08 ps | 142.32 ps | 125.18 ps |
| sf_cold | 214.48 ps | 170.17 ps | 145.12 ps |
| fs_hot | 185.43 ps | 163.78 ps | 149.65 ps |

The slowest point is sf_cold at 1.62 V, 214.48 ps against the limit of 250 ps.

### 5.4 Fault sa_input_4x

The fault widens input_a four times in the sizes table, to 3.36 µm, with input_b at 0.84 µm. The following table gives the offset over the same 40 samples with the fault (the run of section 5.1 after `python3 -m yertime kit --kit sky130 && python3 -m yertime.xschem --kit sky130` with input_a_width = 3360).

| Figure | Value | Limit |
|--------|-------|-------|
| mean | −119.91 mV | |
| sigma | 5.62 mV | at most 12 mV |
| mean − 3 sigma | −136.78 mV | at least −60 mV |
| mean + 3 sigma | −103.04 mV | at most 60 mV |

The row sa_offset_bound fails with the fault, on both bounds. The wider input device adds gate overlap and junction capacitance on OUT, which lift OUT as SAE rises and slow its fall, so OUT wins at a lower BL. The row sa_offset_sigma still holds, because the fault moves the mean and not the spread.

## 6 Choice of topology

A StrongARM latch, with an NMOS input pair on the bitlines under the cross-coupled inverters, was tried first at schematic level. At the common mode of a precharged bitline its input devices work with a large gate overdrive, so the input pair gives little gain before the NMOS latch pair turns on, and the NMOS latch pair then reaches the input with more weight than the input pair itself. Exploratory searches took 268 StrongARM sizings with the loads and the SAE edge of section 4, and measured the offset per threshold shift of 218 of them. The NMOS latch pair outweighed the input pair in 215 of these, with a median offset per shift of 1.89 against 1.18. No sizing came below an estimate of 8.35 mV, and the fastest of those under 10 mV took 389 ps at ss_hot and 1.62 V. The latch behind isolation devices carries the split onto its own gates, so only the NMOS latch pair counts, at about its own weight. Those exploratory runs are not committed.
