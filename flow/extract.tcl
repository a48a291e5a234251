# PARASITICS OF THE ROUTED BLOCK
read_db $::env(LOGIC_ROUTED_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(LOGIC_SPEF)

# NETLIST WITHOUT FILL
set physical_only {}
foreach library [[ord::get_db] getLibs] {
  foreach master [$library getMasters] {
    set signal_terms 0
    foreach term [$master getMTerms] {
      if { [$term getSigType] == "SIGNAL" } { incr signal_terms }
    }
    if { $signal_terms == 0 } { lappend physical_only [$master getName] }
  }
}
write_verilog -remove_cells $physical_only $::env(LOGIC_NETLIST)
