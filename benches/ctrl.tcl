# Controller co-simulation

set ctrlRoot [file dirname [file dirname [file normalize [info script]]]]

# Compile ellwake_ctrl for ngspice's d_cosim into a run folder, and return the deck lines of a
# subcircuit ellwake_ctrl (clk run ready vdd vss) that holds it.
# The caller supplies the kit cell sg13g2_buf_1, which drives ready.
proc ctrl_cosim {folder vdd} {
    global ctrlRoot
    set sources [list [file join $ctrlRoot benches logic ctrl_cosim.sv] [file join $ctrlRoot design ellwake_ctrl.sv]]
    set image [file join $folder ellwake_ctrl.vvp]

    # Compile the RTL for Icarus
    puts "compiling ellwake_ctrl for d_cosim"
    if {[catch {exec iverilog -g2012 -s ellwake_ctrl_cosim -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on ellwake_ctrl: $message"
    }

    # Bridge thresholds and edges
    # The bridges switch at half the supply with no band between, because a bridge in its band
    # passes an unknown level, and Icarus takes a step from 0 to x as a rising clock edge.
    set threshold [expr {$vdd / 2.0}]
    return "
* ellwake_ctrl in Icarus through d_cosim, ready driven by a kit buffer
.subckt ellwake_ctrl clk run ready vdd vss
Ainputs \[clk run\] \[clk_digital run_digital\] ctrl_adc
Alogic \[clk_digital run_digital\] \[ready_digital\] ctrl_rtl
Aoutput \[ready_digital\] \[ready_drive\] ctrl_dac
Xready ready ready_drive vdd vss sg13g2_buf_1
.model ctrl_adc adc_bridge(in_low=$threshold in_high=$threshold rise_delay=1e-12 fall_delay=1e-12)
.model ctrl_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]
.model ctrl_dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2.0}] t_rise=100p t_fall=100p)
.ends ellwake_ctrl
"
}
