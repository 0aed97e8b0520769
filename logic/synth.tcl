yosys -import

set top trim_latch
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
lassign $::argv stage source target

# netlist.py folds the latch resets into $adlatch cells between the stages
switch -- $stage {
    elaborate {
        read_slang --top $top $source
        hierarchy -check -top $top
        opt_clean
        check -assert
        write_json $target
    }
    map {
        read_liberty -lib $liberty
        read_json $source
        hierarchy -check -top $top

        # GENERIC LOGIC
        # -mux_undef drops the don't-care hold branch, so a latch D input is
        # the data pin itself and does not change while the gate closes.
        opt -mux_undef
        techmap
        opt -mux_undef

        # LATCHES
        dfflibmap -liberty $liberty
        opt

        # COMBINATIONAL CELLS
        abc -liberty $liberty
        hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
        opt_clean -purge

        check -assert -mapped
        stat -liberty $liberty
        write_json $target
    }
    default {
        error "unknown stage '$stage', expected elaborate or map"
    }
}
