# The stock synthesis would put rst_n in front of GATE and D, where its release races the
# closing gate. The reset is moved back onto the latch, as netlist.py does for the analog netlist.
set folder $::env(RESULTS_DIR)
opt_clean
select trim_latch
write_json -selected $folder/trim_latch_elaborated.json
select -clear
exec python3 $::env(ALMPI_ROOT)/logic/flow/fold_resets.py \
    $folder/trim_latch_elaborated.json $folder/trim_latch_folded.json
delete trim_latch
read_json $folder/trim_latch_folded.json
hierarchy -check -top trim_latch
