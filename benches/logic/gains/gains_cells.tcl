# Cell count of one gains unit (GAINS_TOP, from GAINS_RTL) on the IHP SG13G2 cells, typical Liberty, with the
# steps of flow/synth.tcl (flat, Booth, the platform's don't-use list); writes cells_$GAINS_TOP.txt.
#   make -C benches/logic/gains cells
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set du {}
foreach c {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} { lappend du -dont_use $c }
set top $::env(GAINS_TOP)
read_liberty -lib $lib
read_slang {*}$::env(GAINS_RTL) --top $top
hierarchy -check -top $top
synth -top $top -flatten -booth
dfflibmap -liberty $lib {*}$du
opt
abc -liberty $lib {*}$du
opt_clean -purge
tee -q -o cells_$top.txt stat -liberty $lib
