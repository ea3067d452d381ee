# Matched pair and current mirror, figures on SKY130

## 1 Benches

### 1.1 Pair offset

The testbench xschem/benches/pair_offset.sch measures the gate-voltage difference of the two devices of matched_pair at equal drain currents. Each device is diode-connected, with its gate and drain joined (GA to DA, GB to DB), and an ideal current source drives 10 µA into each drain from VDD. This is 5 µA per µm of width, a current density typical of a sense-amplifier input pair. The common source S and the ring VSS are at ground. A diode-connected device is always in saturation, because VDS = VGS is never below VGS − VT.

The bench solves one operating point and prints offset_mv = 1000 (V(GA) − V(GB)). One run takes well under a second. Without mismatch the offset is zero (offset_mv = -2.3e-11 from `signoff sim signoff/sram_sky130.toml pair_offset --schematic --corner tt --samples 0`).

### 1.2 Current mirror

The testbench xschem/benches/mirror.sch drives a reference current of 20 µA from VDD into IREF. A voltage source holds IOUT at VDD/2, and its current is the output current. The bench prints

    ratio_error_pct = 100 ((I_out / I_ref) / ratio − 1)

where ratio is output_fingers / reference_fingers of the [current_mirror] table of sizes/sky130.toml. xschem writes the ratio into the deck as a .csparam line through tcleval() and the kit Tcl file, so the bench follows the sizes. With the present sizes the deck holds ratio = 4.0.

## 2 Pair offset

### 2.1 Mismatch model of the kit

The kit models mismatch of sky130_fd_pr__nfet_01v8 as a random threshold shift of each instance. The following table names the parameters and where they are found, under $PDK_ROOT/sky130A/libs.tech/combined.

| Parameter | File and section | Content |
|-----------|------------------|---------|
| sw_mm_vth0_sky130_fd_pr__nfet_01v8 | continuous/models_global.spice, .param block of matching constants | 3.356e-03, the threshold matching constant in V·µm |
| swx_vth | continuous/models_fet.spice, subcircuit sky130_fd_pr__nfet_01v8 | sw_vth0 + sw_mm_vth0 · mismatch_factor · MC_MM_SWITCH · AGAUSS(0,1.0,1) / sqrt(l·w·mult) + sw_vth0_mc |
| delvto | continuous/models_fet.spice, same subcircuit, instance line | swx_vth · (0.008·8/l + 0.992) · (0.035·7/w + 0.965) · (0.001·56/(w·l) + 0.999) |
| MC_MM_SWITCH, mismatch_factor | sky130.lib.spice, section tt_mm | 1 and 1 (section tt sets MC_MM_SWITCH = 0) |

The dimensions l and w are in µm. AGAUSS(0,1.0,1) is a unit Gaussian drawn afresh for each instance. The sign-off mismatch runs set MC_MM_SWITCH = 1 and mismatch_factor = 1, the values of section tt_mm. The kit models no current-factor mismatch. The gate-oxide and mobility lines that would carry it (deltox, mulu0) are commented out in the subcircuit, and yertime.sizing.pelgrom fails if any parameter of the subcircuit other than swx_vth depends on MC_MM_SWITCH.

### 2.2 Estimate

yertime/sizing/pelgrom.py reads the constant, the switch values and the two expressions from the kit files and evaluates them at the drawn finger. Each device of the pair is two fingers of 1 µm by 0.5 µm, and each finger is one instance with its own threshold shift. The two fingers of a device have equal transconductance, so the device acts with the mean of their shifts. The offset then follows as

    σ²(VGS_A − VGS_B) = 2 σ²(VT, device) + (VOV/2)² σ²(Δβ/β)

with σ(Δβ/β) = 0 in this kit. The following table gives the steps, as printed by `python3 -m yertime.sizing.pelgrom`.

| Step | Calculation | Value |
|------|-------------|-------|
| finger area | 1 µm × 0.5 µm | 0.5 µm² |
| swx_vth spread of one finger | 3.356 mV·µm / sqrt(0.5 µm²) | 4.746 mV |
| delvto factor at the finger (shift_factor) | 1.120 × 1.210 × 1.111 | 1.5056 |
| threshold sigma of one finger (finger_sigma_mv) | 4.746 mV × 1.5056 | 7.146 mV |
| threshold sigma of one device (device_sigma_mv) | 7.146 mV / sqrt(2) | 5.053 mV |
| current-factor term (current_sigma_mv) | none in the kit | 0 |
| sigma of the gate offset (offset_sigma_mv) | sqrt(2) × 5.053 mV | 7.146 mV |

The estimate is 7.146 mV. Note that the delvto factor depends on the width of each instance. A schematic that draws each side as one instance of 2 µm by 0.5 µm would read 3.356 mV / sqrt(1.0) × 1.120 × 1.0875 × 1.055 = 4.31 mV a device, or 6.10 mV for the pair. The estimate above is for fingers drawn as separate gates, as in the layout.

### 2.3 Row limit

The row pair_offset_sigma of signoff/sram_sky130.toml holds the sigma of offset_mv over 40 mismatch samples at the typical corner. Its limit is 1.25 times the estimate, rounded down to 0.1 mV.

    1.25 × 7.146 mV = 8.93 mV, limit 8.9 mV

The row is specified at tt only, because the offset of the pair is specified at the typical corner. The test tests/test_pelgrom.py checks that the limit of the row equals the rounded figure of the estimate.

### 2.4 Estimate and mismatch samples

The following table compares the estimate with the mismatch samples of the bench at tt. Both runs use the fixed seeds of the sign-off, 1 to N. The figures are the row lines of `signoff sim signoff/sram_sky130.toml pair_offset --schematic --corner tt -j 2`, the second run with `--samples 300` added.

| Samples | Range of offset_mv | Sigma | Sigma over estimate |
|--------:|--------------------|------:|--------------------:|
| 40      | -20.086 to 15.003 mV | 7.915 mV | 1.108 |
| 300     | -20.086 to 21.991 mV | 7.399 mV | 1.035 |

The two methods agree within the factor of 1.5 that the test asks for. The sigma of 40 samples has a standard error of about 11 %, so the 40-sample figure lies one standard error above the estimate, and the 300-sample figure lies within its own error of 4 %. The 40-sample figure meets the limit of 8.9 mV with 12 % to spare.

## 3 Current mirror

### 3.1 Ratio error at every point

The following table gives ratio_error_pct at the five corners of signoff/sram_sky130.limits.toml and the three supplies of the row. The figures are the lines `mirror CORNER vdd=V: ratio_error_pct=...` of `signoff sim signoff/sram_sky130.toml mirror --schematic -j 2`.

| Corner  | Temperature | 1.62 V   | 1.80 V   | 1.98 V  |
|---------|------------:|---------:|---------:|--------:|
| tt      |        27 C | -0.595 % |  0.117 % | 0.776 % |
| ss_hot  |       125 C | -0.704 % | -0.010 % | 0.617 % |
| ff_cold |       -40 C | -0.487 % |  0.268 % | 0.976 % |
| sf_cold |       -40 C | -0.416 % |  0.331 % | 1.032 % |
| fs_hot  |       125 C | -0.749 % | -0.051 % | 0.582 % |

The row mirror_ratio_error allows -2 % to 2 %. The worst point is sf_cold at 1.98 V with 1.032 %. The error follows the difference between the output voltage VDD/2 and the drain voltage of the reference, which is its own VGS (0.885 V at tt, section 3.2). At 1.62 V the output sits below VGS and the error is negative, and at 1.98 V it sits furthest above VGS.

### 3.2 Hand calculation at tt

yertime/sizing/mirror.py works out the error from channel-length modulation.

    I_out / I_ref = ratio · (1 + λ V_out) / (1 + λ V_GS)

λ and V_GS come from a characterisation of one finger of 1 µm by 1 µm at tt and 27 C, in the case tests/cases/primitives/mirror_tt. Its deck characterise.sp and its tables diode.txt and output.txt are made by `python3 -m yertime.sizing.mirror characterise`. The deck sweeps the gate of a diode-connected finger from 0.4 V to 1.2 V, and then the drain of a second finger from 0 V to 1.98 V with its gate at the voltage where the diode carries 10 µA, the share of one reference finger. The module finds V_GS at 10 µA by a root search (scipy brentq) on the diode sweep. It fits a straight line (scipy linregress) to the output sweep within 50 mV of VDD/2 for the output conductance g_ds, and takes λ = g_ds / (I_D − g_ds V_DS) at V_DS = VDD/2.

The following table gives the hand figures of `python3 -m yertime.sizing.mirror hand` beside the bench at tt.

| Supply | V_GS      | V_out  | λ          | Hand     | Bench    |
|-------:|----------:|-------:|-----------:|---------:|---------:|
| 1.62 V | 884.67 mV | 810 mV | 0.0893 /V  | -0.618 % | -0.595 % |
| 1.80 V | 884.67 mV | 900 mV | 0.0814 /V  |  0.116 % |  0.117 % |
| 1.98 V | 884.67 mV | 990 mV | 0.0755 /V  |  0.746 % |  0.776 % |

The hand figures lie within 4 % of the bench and have its sign at every supply. The test tests/test_mirror_hand.py requires agreement within 30 % and the same sign at 1.80 V, which catches a factor of 2 in λ or a swapped ratio. Note that λ falls from 0.089 /V at 0.81 V to 0.076 /V at 0.99 V, so each supply takes λ at its own output voltage.

### 3.3 Size record

The following table records the sizes tried against the row mirror_ratio_error.

| Attempt | Finger width | Length  | Worst figure | At             | Result |
|--------:|-------------:|--------:|-------------:|----------------|--------|
| 1       | 1000 nm      | 1000 nm | 1.032 %      | sf_cold 1.98 V | met, sizes kept |

The drawn sizes meet the row, so the [current_mirror] table of sizes/sky130.toml is unchanged.

## 4 Figures after extraction

The figures of sections 2.4 and 3.1 were first made on stand-in schematics with the devices and ports of the interface, before the drawn cells existed. The sign-off run `make test` at commit 10ed72e ("Finger devices reach the schematic as m and mult of the kit device") then ran both benches on the netlists extracted from the layouts of matched_pair and current_mirror. The following table gives its figures, from spec/values.csv of that run.

| Row | Figure after extraction | Limit | State |
|-----|-------------------------|-------|-------|
| pair_offset_sigma | 7.383 mV, sigma of 40 samples at tt | at most 8.9 mV | met |
| mirror_ratio_error | -0.749 % (fs_hot 1.62 V) to 1.032 % (sf_cold 1.98 V) over the 15 points | -2 % to 2 % | met |

The 15 ratio errors after extraction equal those of section 3.1 to the printed digits, because the extracted mirror holds the same 1 µm fingers as the stand-in and its wiring carries no resistance. The pair's sigma after extraction lies within 4 % of the estimate of section 2.2.
