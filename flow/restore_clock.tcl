# CLOCK WAVEFORM
# The stock write_ref_sdc.tcl recreates en after global route with its period alone, which
# leaves a 50% duty cycle. Read the SDC again so that routing and the final report keep the
# 8 us window.
source $::env(TRIM_LOGIC_SDC)
set_propagated_clock [all_clocks]
