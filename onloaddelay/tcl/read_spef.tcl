# read one net's SPEF onto a driver and its receivers
read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef
report_parasitic_annotation -report_unannotated
