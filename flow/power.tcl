# DVDD power of the routed adc_logic with the switching activity of a gate-level simulation, at
# the typical library corner and at the fast one (1.95 V, -40 C). Run by scripts/logic_power.sh.
set results $::env(LOGIC_RESULTS)
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners typical fast
read_liberty -corner typical $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
read_vcd -scope adc_logic_activity_tb/dut $::env(LOGIC_VCD)
report_activity_annotation

foreach corner {typical fast} {
    puts "corner $corner"
    report_power -corner $corner
}
