# SUSTEP control logic (sustep_ctrl): clocks and port timing (architecture, "Blocks" and "Loop"; the clock
# domains are in rtl/sustep_ctrl.sv's header). Ports and leaf pins only: sign-off reads the layout flat.
#
# FREF   100 MHz reference (the TDC's fref_buf): gains, CKR watchdog.
# CKR    FREF retimed on q0's rise: at most 2 DCO periods (1.1 ns at 1.8 GHz) plus the CML delays after FREF.
#        A port of the block that the logic does not use yet.
# CKRD   CKR + 2 ns. Rising edge: captures th, q0s, q0bs, q1s, cnt. Falling edge: the loop (sustep_loop), so
#        CKRD-rise to CKRD-fall paths have half a period (5 ns), which the waveform gives.
#        CKR and CKRD are placed at their earliest after FREF (0 and 2.0 ns), the tight end for FREF-launched data;
#        the retimer's spread of up to 2 DCO periods (1.2 ns with its delay) only makes them later, so it is
#        1.2 ns of uncertainty on the checks that a later CKR/CKRD makes harder: setup from CKR/CKRD to FREF,
#        hold from FREF to CKR/CKRD. CKRD - CKR is 2 ns exactly.
# ckv8   DCO/8, 400 MHz at 3.2 GHz: the fine sigma-delta. Asynchronous to FREF (fractional N in general).
# SCLK   50 MHz SPI, mode 0: MOSI taken on the rise, MISO changed on the fall.
# FREF, CKR and CKRD form one synchronous group; ckv8 and SCLK are asynchronous to it and to each other.

set fref_period 10.0
set ckrd_delay  2.0

create_clock -name fref -period $fref_period -waveform {0.0 5.0} [get_ports fref]
create_clock -name ckr  -period $fref_period -waveform {0.0 5.0} [get_ports ckr]
create_clock -name ckrd -period $fref_period \
    -waveform [list $ckrd_delay [expr {$ckrd_delay + $fref_period / 2}]] [get_ports ckrd]
create_clock -name ckv8 -period 2.5  [get_ports ckv8]
create_clock -name sclk -period 20.0 [get_ports sclk]

set_clock_uncertainty 0.05 [get_clocks {fref ckr ckrd ckv8 sclk}]
set_clock_uncertainty -setup 1.2 -from [get_clocks {ckr ckrd}] -to [get_clocks fref]
set_clock_uncertainty -hold  1.2 -from [get_clocks fref] -to [get_clocks {ckr ckrd}]

set_clock_groups -asynchronous -group {fref ckr ckrd} -group {ckv8} -group {sclk}

# The TDC's and the counter's outputs: the TDC's valid 1.0 to 1.5 ns after FREF's rise, cnt 1.0 ns after
# CKR's, all held for a reference period.
set_input_delay -clock fref -max 1.5 [get_ports {th[*] q0s q0bs q1s}]
set_input_delay -clock fref -min 1.0 [get_ports {th[*] q0s q0bs q1s}]
set_input_delay -clock ckr  -max 1.2 [get_ports {cnt[*]}]
set_input_delay -clock ckr  -min 0.9 [get_ports {cnt[*]}]

# SPI: the master changes MOSI and CSN on SCLK's fall and takes MISO on its rise.
set_input_delay  -clock sclk -clock_fall -max 2.0 [get_ports {mosi csn}]
set_input_delay  -clock sclk -clock_fall -min 0.5 [get_ports {mosi csn}]
set_output_delay -clock sclk -max 2.0 [get_ports miso]
set_output_delay -clock sclk -min 0.0 [get_ports miso]

# Asynchronous inputs: each goes through a two-flop synchroniser, or is an asynchronous reset
# (RESET_N; STANDBY also clears LOCK at once).
set_false_path -from [get_ports {n_pin[*] standby reset_n bias_ok}]

# Outputs: the DCO's band and fine codes, the tail enable and the flags settle within their own clock's period.
set_output_delay -clock ckrd -clock_fall 0.0 [get_ports {band[*] toff lock lol phe[*] closed}]
# The fine word changes at both ckv8 edges (rtl/sustep_sdm.sv: a mux selected by ckv8 shows one of two codes each
# half period), so it is constrained from either edge.
set_output_delay -clock ckv8 0.0 [get_ports {fine[*]}]
set_output_delay -clock ckv8 -clock_fall -add_delay 0.0 [get_ports {fine[*]}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X \
    [get_ports {th[*] q0s q0bs q1s cnt[*] n_pin[*] standby reset_n bias_ok mosi csn}]
set_load 0.010 [all_outputs]
