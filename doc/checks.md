# Own layout checks

## 1 Design

The package yertime.checks holds two layout checks written for this project, guard_ring and edge_dummies. Each reads the GDS that Magic writes from the generated layouts, through klayout.db, and checks a rule that neither the DRC deck nor LVS covers. Both are run on the command line and by `make checks`:

    python -m yertime.checks CHECK --kit KIT [--gds-folder FOLDER] [CELL ...]

The GDS of each cell is read from FOLDER/CELL.gds, and FOLDER defaults to build/KIT/gds. Without cell names, a check reads the cells that its table lists for the kit. `make checks` runs both checks on build/KIT/gds and fails after the second one when either fails.

Each check prints one line for each fault or unreadable cell, beginning with the cell name, and then one summary line. The following table gives the exit codes.

| Exit code | Meaning |
|----------:|---------|
| 0 | every listed cell was read and is clean |
| 1 | a cell is flagged or cannot be checked, the list is empty, or the Python package klayout is missing |
| 2 | the command line is wrong, or the kit is unknown or has no GDS layer table |

A check that cannot run fails. A missing GDS file, a file that is not a GDS stream or is cut short, and a GDS without the listed cell are each reported on the line of that cell, and the cell counts as not checked. The following table gives these messages, which both checks share.

| Message | Cause |
|---------|-------|
| `CELL: no GDS file PATH` | the file is missing |
| `CELL: PATH is not a GDS stream` | the file does not open with a GDS header record (random bytes, an empty file) |
| `CELL: cannot read PATH: REASON` | KLayout stops while reading (a stream cut short gives `Unexpected end-of-file`) |
| `CELL: PATH holds no cell named CELL` | the file holds other cells only |
| `error: CHECK cannot run: the Python package klayout is not installed (...)` | klayout.db cannot be imported, written to standard error |

## 2 guard_ring

### 2.1 Rule

Each MOS device of a listed cell must lie in the opening of a closed tap ring of its own type. A device is a diffusion shape crossed by poly. Shapes are read through the whole hierarchy below the cell and merged on each layer.

The following table gives the two known device types and the ring that each needs.

| Device | Diffusion | Ring |
|--------|-----------|------|
| NMOS | wholly under N+ implant, clear of P+ implant and of the n-well | P-tap ring, tap under P+ and clear of N+, not overlapping the n-well |
| PMOS | wholly under P+ implant, clear of N+ implant, wholly in the n-well | N-tap ring, tap under N+ and clear of P+, wholly in the n-well |

A ring is closed when its tap, cut to the implant of its type, encloses a hole. A gap of one grid step (5 nm) in the tap or in its implant opens the ring. A device that matches neither row of the table is flagged as of no known type.

### 2.2 Inputs

The cells are listed in the table RINGED of yertime/checks/guard_ring.py. For sky130 these are matched_pair, current_mirror and sense_amp. The sense amp holds a P-tap ring around its NMOS devices and an N-tap ring around its PMOS devices, and the fault guard_ring_missing_sense_amp removes its P-tap ring. The GDS layer numbers come from the table GDS_LAYERS of yertime/checks/layers.py. The following table gives them for sky130.

| Role | Layer | GDS |
|------|-------|-----|
| n-well | nwell | 64/20 |
| diffusion | diff | 65/20 |
| tap | tap | 65/44 |
| poly | poly | 66/20 |
| N+ implant | nsdm | 93/44 |
| P+ implant | psdm | 94/20 |

### 2.3 Messages

The position in each message is the centre of the bounding box of the device, in µm. Devices are reported from left to right. The following table gives the messages.

| Message | Meaning |
|---------|---------|
| `CELL: NMOS at (X, Y) um not enclosed by a closed P-tap ring` | the NMOS lies outside every closed P-tap ring |
| `CELL: PMOS at (X, Y) um not enclosed by a closed N-tap ring in n-well` | the PMOS lies outside every closed N-tap ring |
| `CELL: MOS at (X, Y) um of no known type, neither N+ off the n-well nor P+ in it` | the implants or the well of the device match neither type |
| `CELL: holds no MOS device (no poly 66/20 over diff 65/20)` | not checked, because wrong layer numbers or an empty cell would otherwise pass |
| `guard_ring: no cells to check` | the list is empty |
| `guard_ring: N cells clean` | every listed cell is clean, exit code 0 |
| `guard_ring: D devices flagged, U cells not checked, C of N cells clean` | summary of a failed run |

### 2.4 Tests

The tests are in tests/test_checks.py. Each builds its GDS at run time into a temporary folder, with klayout.db or with yertime.layout and Magic. The following table lists what they cover.

| Test | Catches |
|------|---------|
| test_layer_numbers_match_the_kit | a layer number that differs from the kit's KLayout layer properties or Magic's GDS style |
| test_unknown_kit_names_the_known_ones | a kit without a layer table or a list of cells |
| test_nmos_in_p_tap_ring_passes, test_pmos_in_n_tap_ring_passes | a false flag on a correct ring |
| test_two_devices_in_rings_of_their_types_pass | a false flag when both types sit side by side, in both orders |
| test_devices_in_subcells_are_found | devices of subcells missed, or mirrored placements misread |
| test_ring_with_one_grid_step_gap_fails | a ring open by 5 nm taken as closed |
| test_implant_cut_across_the_ring_fails | a ring whose implant is cut taken as closed |
| test_n_tap_ring_must_lie_in_the_well | an N-tap ring 5 nm out of its well taken as good |
| test_p_tap_ring_must_stay_off_the_well | a P-tap ring overlapping the well by 5 nm taken as good |
| test_ring_of_the_wrong_type_fails | a device accepted in a ring of the other type |
| test_ring_round_all_but_one_device_names_that_one | the wrong device named, in both orders |
| test_one_ring_round_both_types_fails | one ring accepted for both types |
| test_pmos_must_lie_in_the_well, test_device_of_no_known_type_fails | a device of no known type accepted |
| test_cell_without_devices_fails | an empty cell passed |
| test_missing_gds_fails, test_garbled_gds_fails, test_listed_cell_absent_from_its_gds_fails, test_empty_list_fails | an input that cannot be read passed |
| test_clean_cell_beside_a_bad_one_still_fails | a clean cell hiding a bad one, in both orders |
| test_magic_layout_is_read | a misread of the GDS that Magic writes |
| test_command_exit_codes, test_command_checks_the_listed_cells_by_default, test_command_line_errors_fail, test_command_without_klayout_fails | wrong exit codes or output of the command |

## 3 edge_dummies

### 3.1 Rules

An array holds a core of core-cell instances and dummy instances beyond the edges that its entry lists (section 3.4). The check finds the core and flags each place on a listed edge where the dummy is missing, off its place or of the wrong type. The following rules are enforced:

1. Along a listed bottom or top edge, each core column must have a row dummy beyond the edge. Its pitch box must abut the core and span the whole width of the column.
2. Along a listed left or right edge, each core row must have a column dummy beyond the edge. Its pitch box must abut the core and span the whole height of the row.
3. Each corner whose two edges are both listed must hold the corner dummy of the array. The inner corner of its pitch box must lie on the corner of the core.
4. A dummy of the entry that abuts the core on part of a site of another dummy fails the site, even where the right dummy is present too. A row dummy on the left edge and a column dummy along the top both fail in this way.

A dummy abuts the core when the inner side of its pitch box lies on the edge of the core. A dummy one grid step (5 nm) or one pitch away from the edge, or one grid step into the core, does not abut it and fails, and so does a dummy shifted one grid step along the edge. A dummy that spans two or more columns or rows serves each of them.

For tiled_array all four edges are listed and the corner dummy is dummy_column_cell, so each dummy column ends in the two corners of its side. A dummy_row_cell in a corner fails.

### 3.2 Edges not listed

An edge that the entry does not list is not checked. A dummy is not required beyond it, and a cell of another kind may sit there, including a core-size cell (a dummy column, for example). Neither is a fault of this check. A corner is checked only when both of its edges are listed, so an entry with only the bottom and top edges checks no corner.

This is what the designer of a slice expects. bit_slice carries a dummy row above and below its core but no dummy column, because slices abut side by side in demo_array and the outer edges of demo_array take the dummy columns. Those dummy columns can only be checked on demo_array itself, as an array with an entry of its own.

Note that a core cell beyond an unlisted edge is not ignored. It joins the core, which must still form a full grid (section 3.3).

### 3.3 Pitch boxes

The drawn shapes of a cell are not its pitch box. The bitcell, for example, has contacts centred on its edges that reach beyond its pitch of 5.690 µm by 0.960 µm. The check therefore reads the boundary box that Magic writes into each cell.

yertime.layout sets the property FIXED_BBOX of each cell to its outline, and Cell.instance refuses a cell without an outline. The GDS style of the sky130A Magic technology writes the FIXED_BBOX of a cell as a box on prBoundary 235/4 (the layer BOUND, made from the cell boundary). The check takes that box from the cell itself, not from its subcells, and maps it through the transformation of each instance and of each level above it. A core or dummy cell that is placed but lacks this box, or holds more than one shape on it, fails the array as not checked. The boundary layer of each kit is given by the table BOUNDARY_LAYERS of yertime/checks/layers.py.

Instances are collected through the whole hierarchy below the array, at any depth. In bit_slice the bitcells and dummy rows are placed in the cell slice_array, which is placed in bit_slice, so they are two levels below the checked cell. The search stops at a core or dummy cell of the entry, so a dummy built from bitcells adds no core instance. Other cells, such as the column cells of a slice, are searched and add nothing. Instances may be flipped and turned by multiples of 90 degrees. Any other rotation fails the array.

The pitch boxes of the core instances must form a full grid of abutting columns and rows. A missing or doubled core instance, or a column or row moved by one grid step, fails the array as not checked, because its edges are then undefined. Column 0 is the leftmost column of the core and row 0 its lowest row.

### 3.4 Inputs

The arrays are listed in the table ARRAYS of yertime/checks/edge_dummies.py, by kit. Each entry names the core cell, the edges that must carry dummies and the dummy cell of each kind that a listed edge or corner needs. The edges of bit_slice are stated in the table and not read from ARRAY_EDGES of yertime.cells.bit_slice, the module that draws its array, so that a slice drawn without one of its dummy rows is flagged. A test requires the two to name the same edges. The following table gives the entries.

| Kit | Array | Core | Edges | Corners | Row dummy | Column dummy | Corner dummy |
|-----|-------|------|-------|---------|-----------|--------------|--------------|
| sky130 | tiled_array | bitcell | bottom, top, left, right | all four | dummy_row_cell | dummy_column_cell | dummy_column_cell |
| sky130 | bit_slice | bitcell | bottom, top | none | dummy_row_cell | none | none |

The edge words are bottom, top, left and right. An entry that names another word, lists no edge, or lists an edge or a corner without its dummy cell is refused, and the array counts as not checked. A further array, such as demo_array, is added with one entry, and `make checks` then reads it. An array that is not in the table fails as not checked, because its core and dummy cells are unknown.

`make checks` reads every array of the table. The GDS of bit_slice is written only once its layout exists, and until then the check fails on that array with the message of a missing GDS file.

### 3.5 Messages

The position in each message is the middle of the site on the edge of the core, or the corner of the core, in µm, in the coordinates of the checked cell. Lines come in the order bottom, top, left and right edge, each from column 0 or row 0 upwards, followed by the lower left, lower right, upper left and upper right corners. Edges and corners that the entry does not list give no lines. The fixed phrase of a missing dummy is `no dummy beyond the core`. The following table gives the messages for tiled_array. Of the site messages, bit_slice can give only the first, on its bottom and top edges, because its entry names one dummy cell.

| Message | Meaning |
|---------|---------|
| `ARRAY: bottom edge, column C at (X, Y) um has no dummy beyond the core` | no row dummy abuts the bottom of column C over its whole width (likewise top edge) |
| `ARRAY: left edge, row R at (X, Y) um has no dummy beyond the core` | no column dummy abuts the left of row R over its whole height (likewise right edge) |
| `ARRAY: lower left corner at (X, Y) um has no dummy beyond the core` | no corner dummy has its inner corner on that corner of the core (likewise for the other corners) |
| `ARRAY: left edge, row R at (X, Y) um holds dummy_row_cell where a dummy_column_cell belongs` | a row dummy abuts a site of the dummy column |
| `ARRAY: top edge, column C at (X, Y) um holds dummy_column_cell where a dummy_row_cell belongs` | a column dummy abuts a site of the dummy row |
| `ARRAY: upper left corner at (X, Y) um holds dummy_row_cell where a dummy_column_cell belongs` | a row dummy sits in a corner |
| `edge_dummies: N arrays clean` | every listed array is clean, exit code 0 |
| `edge_dummies: F dummy sites flagged, U arrays not checked, C of N arrays clean` | summary of a failed run |

The following table gives the messages of an array that cannot be checked, in addition to those of section 1.

| Message | Cause |
|---------|-------|
| `ARRAY: holds no bitcell instance` | the array places no core cell |
| `ARRAY: its N bitcell instances are not a full grid of abutting columns and rows` | the core has a hole, a gap, an overlap or a doubled instance |
| `ARRAY: CELL holds no prBoundary 235/4 box, which gives the pitch of its instances` | a placed core or dummy cell has no boundary box |
| `ARRAY: the prBoundary 235/4 shapes of CELL are not one box` | a placed cell has several boundary shapes or a boundary that is not a rectangle |
| `ARRAY: CELL at (X, Y) um is turned by A degrees, not by a multiple of 90` | an instance at an angle |
| `ARRAY: not a listed array of kit 'KIT', so its core and dummy cells are unknown (listed: ...)` | the array has no entry in ARRAYS |
| `ARRAY: its entry in ARRAYS names the unknown edge 'WORD' (the edges are bottom, top, left, right)` | an edge word of the entry is not one of the four |
| `ARRAY: its entry in ARRAYS lists no edges, so nothing of it would be checked` | the entry lists no edge |
| `ARRAY: its entry in ARRAYS lists the EDGE edge but no KIND dummy` | a listed edge has no row or column dummy in the entry |
| `ARRAY: its entry in ARRAYS lists the CORNER corner but no corner dummy` | both edges of a corner are listed and the entry has no corner dummy |
| `edge_dummies: no arrays to check` | the list is empty |
| `edge_dummies: no boundary layer for kit 'KIT': the known kits are sky130` | the kit has no entry in BOUNDARY_LAYERS |

### 3.6 Tests

The tests are in tests/test_checks_edges.py. Most of them write the array with klayout.db, on a core pitch of 5.690 µm by 0.960 µm with odd columns flipped in x and odd rows in y. The row dummy is 0.600 µm high and the column dummy 1.200 µm wide, and the outline of the column dummy is placed off its origin. Each leaf cell holds a metal box that reaches beyond its pitch box, so that a check reading the drawn shapes fails. The slice-like arrays have a core of 16 rows by 2 columns (ARRAY_ROWS and ARRAY_COLUMNS of yertime.cells.bit_slice) with a dummy row above and below. Their leaves are placed in a cell slice_array, which is placed in the checked cell bit_slice at (3.000, 8.000) µm beside a cell of metal standing for the column cells. Three tests build with yertime.layout and Magic. The following table lists what the tests cover.

| Test | Catches |
|------|---------|
| test_boundary_layer_matches_the_kit | a boundary layer that differs from the kit's KLayout layer properties or from the layer that Magic's GDS style fills from FIXED_BBOX |
| test_tiled_array_entry | a change of the core, dummy or corner cells of tiled_array, of its four edges and corners, or of the list of arrays |
| test_bit_slice_entry | a change of the core, row dummy or edges of bit_slice, or edges that differ from ARRAY_EDGES of the drawing |
| test_every_kit_entry_is_well_formed | an entry of the table that the check would refuse |
| test_unknown_kit_names_the_known_ones | a kit without a boundary layer or a list of arrays |
| test_clean_array_passes | a false flag on the 4 by 4 array with dummies on four sides, with core or dummies written first |
| test_clean_arrays_of_other_sizes_pass | a false flag on cores of 1 by 1, 3 by 2 and 2 by 3 |
| test_array_off_the_origin_is_read | a core assumed to start at the origin |
| test_core_in_a_subcell_is_found | core instances missed below a flipped block |
| test_dummies_on_three_edges_fail | a missing dummy row or column taken as present, for each edge, with core or dummies written first |
| test_dummy_column_removed_with_its_corners_fails | a whole dummy column, corners included, taken as present |
| test_single_missing_dummy_fails | one missing dummy in the middle of each edge, or one missing corner |
| test_row_dummy_two_columns_wide_serves_both | a false flag on a row dummy that spans two columns |
| test_two_missing_dummies_are_both_named | a fault hidden by another one, in both orders of removal |
| test_dummies_off_the_core_edge_fail | dummies one grid step away, one grid step into the core or one pitch away, on each edge |
| test_corner_dummy_one_grid_step_out_fails | a corner dummy 5 nm off in x or y, for each corner |
| test_corner_dummy_one_grid_step_into_a_dummy_row_fails | a corner dummy reaching over the site of a row dummy |
| test_dummy_one_grid_step_along_the_edge_fails | a dummy shifted 5 nm either way along the edge |
| test_dummy_row_where_a_dummy_column_belongs_fails | row dummies on the left or right edge |
| test_dummy_column_where_a_dummy_row_belongs_fails | column dummies along the bottom or top edge |
| test_row_dummy_in_a_corner_fails | a row dummy in each corner |
| test_wrong_dummy_over_the_right_one_fails | a column dummy over a row dummy, in both orders |
| test_missing_gds_fails, test_garbled_gds_fails, test_listed_array_absent_from_its_gds_fails | a missing file, random bytes, an empty file, a stream cut short, or a file without the array passed |
| test_array_without_core_instances_fails | an array of dummies only, or an empty array, passed |
| test_cell_without_pitch_box_fails, test_pitch_box_of_two_shapes_fails | a placed cell without one boundary box passed |
| test_dummy_cell_needs_no_pitch_box_unless_placed | an unplaced cell without a boundary box refused |
| test_core_that_is_not_a_full_grid_fails | a core with a hole, a gap, an overlap or a doubled instance checked |
| test_turned_instance_fails | an instance at 45 degrees accepted |
| test_array_not_in_the_table_fails, test_empty_list_fails | an unknown array or an empty list passed |
| test_clean_slice_passes_at_any_depth | a false flag on the slice with its leaves one, two or three levels below the checked cell |
| test_slice_without_a_dummy_row_names_its_edge | a missing bottom or top dummy row taken as present, or named on the wrong edge, at two and three levels |
| test_mirrored_array_cell_names_the_edge_of_the_slice | an edge named in the coordinates of slice_array instead of those of the slice, when slice_array is mirrored in y |
| test_dummy_row_one_cell_short_fails | a dummy row one cell short of the core width, in each column of each edge |
| test_dummy_row_cells_one_grid_step_narrow_fail | row dummies 5 nm narrower than the core column taken as covering it |
| test_slice_with_all_four_edges_listed_fails | the edges of the entry ignored, so that the slice passes without dummy columns and corners when all four edges are listed |
| test_unlisted_edges_take_any_cell | a false flag on a dummy column, a core-size cell of another kind or a row dummy in a corner beyond edges that are not listed |
| test_entry_given_one_edge_as_a_word | an entry whose edges are the single word top misread letter by letter |
| test_corner_needs_both_of_its_edges_listed | a corner checked although one of its edges is not listed, or a listed corner left unchecked |
| test_faulty_entry_is_refused, test_entry_without_row_dummy_is_refused | an entry with an unknown edge word, no edges, or a listed edge or corner without its dummy cell taken as valid |
| test_missing_slice_gds_fails, test_slice_gds_holding_only_its_array_cell_fails, test_slice_without_core_fails | a missing GDS of the slice, a GDS holding slice_array but not bit_slice, or a slice of dummies only passed |
| test_clean_array_beside_a_bad_one_still_fails | a clean array hiding a flagged and a missing one, in both orders |
| test_magic_array_is_read | a misread of the instances that Magic writes, for the clean array and with the left dummy column removed |
| test_magic_slice_is_read | a misread of a slice whose slice_array is drawn by the array generator of tiled_array and written by Magic, with both dummy rows and with the bottom one left out |
| test_built_bitcell_carries_its_pitch_box | a bitcell built by Magic without a boundary box equal to its outline |
| test_command_exit_codes, test_command_checks_the_listed_arrays_by_default, test_command_line_errors_fail, test_command_without_klayout_fails | wrong exit codes or output of the command |
