# ============================================================================
#  pdn.tcl : VDD and VSS grid of the bias ring block
# ============================================================================

# ----------------------------------------------------------------------------
#  Global connections
# ----------------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VBP -pin_pattern {^VBP$} -power
add_global_connection -net VBN -pin_pattern {^VBN$} -ground
global_connect

# ----------------------------------------------------------------------------
#  Domains
# ----------------------------------------------------------------------------

set_voltage_domain -name CORE -power VDD -ground VSS

# ----------------------------------------------------------------------------
#  Grids
# ----------------------------------------------------------------------------

# Metal1 followpins on every row, Metal4 straps across the island and the
# kit rows, clear of the bias straps at the island's ends.  The pitch and
# offset put the VDD straps at x = 21.52, 39.28 and 57.04 um (0.80 wide), at
# least 0.46 um from the Metal2 of the island's cells (the slices' PT
# jumpers, the span's strap across its tap, the NAND2's and the driver's
# jumpers); at the earlier pitch of 14.40 um no offset cleared them.
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.80 -spacing 1.60 -pitch 17.76 \
    -offset 17.60 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}

pdngen
