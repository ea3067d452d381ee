# ----------------------------------------------------------------------------
# bit_slice.py : one bit of the array with its column cells
# ----------------------------------------------------------------------------

# the slice's array: 16 rows of two columns, a dummy row above and below
ARRAY         = "slice_array"
ARRAY_ROWS    = 16
ARRAY_COLUMNS = 2
ARRAY_EDGES   = ("top", "bottom")

# columns of the 2:1 mux, each with its select and its complement
SELECTS = tuple(f"COL{column}{suffix}" for column in range(ARRAY_COLUMNS) for suffix in ("", "_B"))

PORTS = (tuple(f"WL{row}" for row in range(ARRAY_ROWS))
         + ("PRE_B",) + SELECTS + ("WE", "DIN", "SAE", "DOUT", "VDD", "VSS"))

# inner nets labelled in the top cell, for probes after extraction
PROBES = ("BL0", "BLB0", "BL1", "BLB1", "SBL", "SBLB", "OUT", "OUTB")
