# Power of the routed sequencer at the typical corner (1.2 V, 25 C)
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Activity
# The clock runs at 100 MHz through the whole test, and the data inputs toggle on 10% of the cycles, more than the comparators do in a healthy sequence.
set_power_activity -input -activity 0.1

report_power
