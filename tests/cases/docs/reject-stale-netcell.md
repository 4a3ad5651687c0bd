<!-- expect: is the cell of no stage array -->
# A netlist cell that the sizing no longer has

The rendered ce2 netlist instantiates `npa_1x12_nx4_rc_re_es` for the output stage.
