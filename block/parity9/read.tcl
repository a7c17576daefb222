read_lef $template(technology_lef)
read_lef $root/lef/frill.lef
read_liberty $root/lib/frill_tt_1p20V_25C.lib

read_verilog $root/block/parity9/parity9.v
link_design parity9
