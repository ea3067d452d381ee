# Primitives, SKY130

## 1 Device generator

Every cell except the bitcell and its variants places its transistors through one generator, yertime/layout/device.py. A device has vertical poly fingers over one horizontal diffusion strip. Each diffusion between fingers and at both ends carries one column of contacts, strapped on local interconnect and first metal. The gates of the fingers are joined by a poly bar at the top end, the bottom end or both, with a row of poly contacts under a local-interconnect bar and, for active gates, a first-metal bar.

The request names the gate of each finger by a letter, so that interdigitated devices come from one call (`ABBA` for a matched pair, `GGGG` for one device of four fingers). Each letter has its own bar and end. Dummy fingers can be added at either end. Their gates get a bar of their own, tied on local interconnect to the outer diffusion beside them, so the caller chooses the dummy's net by the net of that diffusion. A p device is drawn with its n-well around the diffusion (enclosure diff/tap.8, at least nwell.1 wide), and a caller that places an n-tap ring paints the ring's well over it. An n device is drawn on the substrate.

The generator returns a plan that holds every shape by role and tells the caller where the diffusion straps, the gate bars, the dummy bars, the second-metal tracks and the outline are. The caller paints the plan into its cell or moves it first. Optional second-metal tracks run across the straps and join those that the caller lists, with a via on each joined strap.

The following table gives the rules that set the pitch and the ends of a device.

| Quantity | Value | Rule |
|----------|-------|------|
| finger pitch | L + 280 nm | licon.11 on both sides of a 170 nm contact |
| diffusion beyond the outer finger | 265 nm | licon.11, licon.1 and licon.5a (poly.7 is 250 nm) |
| contact rows in a strap | as many as fit 60 nm inside the diffusion | licon.5c, licon.2 |
| poly end cap of a finger that joins no bar | 130 nm | poly.8 |
| diffusion to the contact centre of a bar, where another finger ends below the bar | 475 nm | poly.8, poly.2 and licon.8 |
| poly contacts along a bar | 340 nm pitch | licon.1, licon.2 |

The poly contacts of a bar are spaced at their least pitch along the whole bar, not one a finger. Magic grows a nitride cut of 100 nm around each poly contact and merges cuts less than 260 nm apart. Contacts one a finger at L = 355 nm (a pitch of 635 nm) left cuts 265 nm apart, which the KLayout deck refused (npc.2, 270 nm).

A request is refused with a LayoutError when a width or length is not a whole number of nm, lies off the 5 nm grid, or is under the least size of the kit (420 nm and 150 nm for the 1.8 V devices). Two bars at one end that come closer than the poly, local-interconnect or first-metal spacing are refused too. Adjacent fingers of two active gates can end at one end only from L = 260 nm, and an active gate and a dummy beside it only from L = 195 nm. Each track takes one slot of a strap and one slot stays a local contact, so a finger must be at least 630 nm wide for one track, 970 nm for two and 1310 nm for three.

## 2 Guard ring

### 2.1 Design

yertime/primitives/guard_ring.py paints a closed ring of P-taps on the substrate or N-taps in an n-well around any given opening. Nothing of the ring lies inside the opening, except the n-well of an N-tap ring, which covers the opening and encloses the taps by diff/tap.10. The ring is 250 nm wide. Tap contacts run along each side, clear of the corners, under a closed local-interconnect ring and a closed first-metal ring with local contacts. The function returns the outer outline of the ring. The cells below place a ring 270 nm (diff/tap.3) outside the outline of their device.

The sign-off cell guard_ring is a P-tap ring around an empty opening of inner_width by inner_height from the [guard_ring] table of sizes/sky130.toml (2.0 µm by 2.0 µm). Its schematic, xschem/cells/guard_ring.sch, holds one pin and no device.

### 2.2 Ports

The following table lists the port of the cell.

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| VSS | metal1, the bottom side of the ring | ground | the substrate taps |

### 2.3 Layout figures

The following table gives the figures of the sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` on commit a7f9515.

| Figure | Value |
|--------|-------|
| outline of the plan | 2.500 µm by 2.500 µm |
| guard_ring.area_um2 | 7.563 µm² |
| DRC, Magic full rules and KLayout deck | no violation |
| LVS | refused: the schematic holds no device |

The area is the bounding box of the GDS that Magic writes, which holds the select implant around the taps. Note that signoff's LVS does not accept a cell without a device, and it refuses the cell with an empty schematic as well. The ring itself is matched in LVS wherever a cell places it, as in the two cells below.

## 3 Matched pair

### 3.1 Design

yertime/primitives/matched_pair.py draws two NMOS devices A and B with a common source, interdigitated in common-centroid order, one dummy finger at each end, inside a P-tap guard ring. The finger width, length and fingers per device are read from the [matched_pair] table of sizes/sky130.toml. The fingers per device must be even, and the order repeats ABBA (ABBA for 2, ABBAABBA for 4). With shared diffusions, ABBA gives the diffusions DA S DB S DA, so DA lies at both ends. The gate bar of A is at the top, the gate bar of B at the bottom. The function `pair` of the same module draws the pair without its ring, as NMOS or PMOS, for a cell that rings several devices together.

Each dummy shares its end diffusion with an A finger. Its outer diffusion is put on DA too, and its gate is tied to that outer diffusion, so gate, source and drain of each dummy are DA and the body is VSS. With Vgs and Vds at zero, the dummy carries no current. Signoff's LVS drops such a device, so the schematic holds no dummy. Experiment showed that the drop needs gate, source and drain on one net. Dummies with source and drain on DA and the gate on VSS were kept, and LVS then found one device more in the layout than in the schematic.

Second-metal tracks join the diffusions of each net that has more than one (DA and S for 2 fingers a device, and DB as well for 4 or more). Note that the end diffusions and the dummies give DA more junction and gate area than DB.

### 3.2 Ports

The following table lists the ports. Their order is the order of the netlist and of xschem/cells/matched_pair.sym.

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| DA | metal2 track | inout | drain of A, the end diffusions and the dummies |
| DB | metal1 strap (metal2 track from 4 fingers a device) | inout | drain of B |
| GA | metal1 bar, top | input | gate of A |
| GB | metal1 bar, bottom | input | gate of B |
| S | metal2 track | inout | common source |
| VSS | metal1, the bottom side of the ring | ground | body and guard ring |

### 3.3 Sizes

The following table gives the sizes of sizes/sky130.toml at commit a7f9515.

| Key | Value |
|-----|-------|
| finger_width | 1.0 µm |
| length | 0.5 µm |
| fingers | 2 a device |

### 3.4 Layout figures

The following table gives the figures of the sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` on commit a7f9515.

| Figure | Value |
|--------|-------|
| outline of the plan | 6.040 µm by 3.260 µm |
| matched_pair.area_um2 | 22.078 µm² |
| devices extracted by Magic | 6 (4 active fingers, 2 dummies) |
| devices matched in LVS | 2 (W = 2 µm, L = 0.5 µm each, dummies dropped) |
| matched_pair.wiring_fF | 4.354 fF |
| DRC, Magic full rules and KLayout deck | no violation |

## 4 Current mirror

### 4.1 Design

yertime/primitives/current_mirror.py draws an NMOS reference device and an output device with a common gate, the ratio set by finger count, inside a P-tap guard ring. The sizes are read from the [current_mirror] table of sizes/sky130.toml. Half the output fingers lie on each side of the reference fingers, so the order OOOO RR OOOO gives the diffusions VSS IOUT VSS IOUT VSS IREF VSS IOUT VSS IOUT VSS. Every source is VSS and each pair of fingers shares its drain, so the reference count must be even and the output count a multiple of four.

All active gates share one bar at the top. Each IREF diffusion rises on first metal to that bar, which makes the reference diode-connected. Second-metal tracks join the VSS diffusions and the IOUT diffusions. One dummy finger sits at each end. Its outer diffusion is VSS, joined to the sides of the ring on local interconnect, and its gate is tied to that diffusion, so every terminal of a dummy is VSS and LVS drops it.

### 4.2 Ports

The following table lists the ports. Their order is the order of the netlist and of xschem/cells/current_mirror.sym.

| Port | Layer | Direction | Function |
|------|-------|-----------|----------|
| IREF | metal1 bar, top | inout | reference current in, gate and reference drain |
| IOUT | metal2 track | inout | output drain |
| VSS | metal1, the bottom side of the ring | ground | sources, body, dummies and guard ring |

### 4.3 Sizes

The following table gives the sizes of sizes/sky130.toml at commit a7f9515.

| Key | Value |
|-----|-------|
| finger_width | 1.0 µm |
| length | 1.0 µm |
| reference_fingers | 2 |
| output_fingers | 8 |

The nominal ratio is 1:4.

### 4.4 Layout figures

The following table gives the figures of the sign-off run `signoff run signoff/sram_sky130.toml --only drc,lvs,pex` on commit a7f9515.

| Figure | Value |
|--------|-------|
| outline of the plan | 16.720 µm by 3.260 µm |
| current_mirror.area_um2 | 59.565 µm² |
| devices extracted by Magic | 12 (10 active fingers, 2 dummies) |
| devices matched in LVS | 2 (reference W = 2 µm, output W = 8 µm, L = 1 µm, dummies dropped) |
| current_mirror.wiring_fF | 9.001 fF |
| DRC, Magic full rules and KLayout deck | no violation |

## 5 Schematics

The schematics of the pair and the mirror place xschem/devices/nfet_fingers.sym, an n-channel device whose attributes width, length and fingers name keys of the cell's table in sizes/sky130.toml. It prints W as the finger width and the finger count twice, as m (which multiplies the device's current) and as mult (which the kit's mismatch term divides by), so the schematic follows the table as the layout does and simulates like the extracted fingers. A single device of the whole width falls into another bin of the kit's model. With W = 8 µm in place of eight 1 µm fingers the mirror bench printed ratio_error_pct = 8.67 at tt and 1.8 V on the schematic, against 0.117 with m and mult (`signoff sim signoff/sram_sky130.toml mirror --corner tt --schematic --at vdd=1.8`). With m alone the pair's offset sigma rose to 12.05 mV over 40 samples, because one mismatch draw then stands for all fingers. Signoff merges the parallel fingers of the layout before it compares the sizes, and LVS of the pair and the mirror matches with m. The generic xschem/devices/nfet.sym is unchanged, so the bitcell netlist is as before.

Note that build/KIT/kit.tcl holds every size of the table in µm and every finger count (a key named fingers or ending in _fingers) as a count, so the symbol reads the count as it is.

The bench figures of the pair (offset) and of the mirror (ratio error) are given with their benches.
