# SUSTEP logic: synthesis of rtl/*.sv (top sustep_ctrl) onto the IHP SG13G2 standard cells, typical Liberty.
# The netlist is the one whose power OpenSTA reports (flow/power.tcl, benches/lib/logic_power.py); the routed
# netlist comes from the OpenROAD flow (flow/config.mk), which runs its own synthesis.
#
#   yosys -c flow/synth.tcl
# Environment:
#   SYNTH_OUT   folder for sustep_ctrl.v and synth_stat.txt (required)
#   SYNTH_RTL   the SystemVerilog files, space-separated (default: rtl/*.sv except the co-simulation wrapper)
#   SYNTH_LIB   Liberty (default: the kit's sg13g2_stdcell_typ_1p20V_25C.lib)
yosys -import

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set out  $::env(SYNTH_OUT)
if {[info exists ::env(SYNTH_RTL)]} {
    set rtl $::env(SYNTH_RTL)
} else {
    set rtl [lsort [lsearch -all -inline -not [glob $root/rtl/*.sv] */sustep_cosim.sv]]
}
if {[info exists ::env(SYNTH_LIB)]} {
    set lib $::env(SYNTH_LIB)
} else {
    set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
}
# The platform's don't-use list (ORFS ihp-sg13g2): clock gates, the bus keeper, and dfrbp_2.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set du {}
foreach c $dont_use { lappend du -dont_use $c }

# The cells as black boxes with their pin directions, so that checks and clean-up see the flops' outputs.
read_liberty -lib $lib
read_slang {*}$rtl --top sustep_ctrl
hierarchy -check -top sustep_ctrl
# Booth multipliers for the gains' products; flat, so register names survive as u_loop.dd and so on.
synth -top sustep_ctrl -flatten -booth
dfflibmap -liberty $lib {*}$du
opt
abc -liberty $lib {*}$du
opt_clean -purge
# Constants from tie cells, one each; no undefined bits; no assign statements (buffers instead).
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/sustep_ctrl.v
