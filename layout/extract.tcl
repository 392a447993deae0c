# =============================================================================
# extract.tcl  --  capacitance-only netlist of the drawn cells
# =============================================================================

crashbackups stop
drc off
load arccap_resamp
select top cell

# ---------------------------------------------------------------- extraction

# Magic extracts no inductance, and the resistance is left out on purpose:
# the converter's benches simulate every drawn cell with capacitance only.
extract do local
extract no resistance
extract all

# ---------------------------------------------------------------- netlist

ext2spice lvs
ext2spice cthresh 0
ext2spice -o arccap_resamp.spice
quit -noprompt
