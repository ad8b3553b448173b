#!/usr/bin/env tclsh
# Corner parameters of the logic bench
#
# Usage: tclsh tests/cases/corner_parameters.tcl LOG...
# Each LOG is the output of `signoff sim signoff/kudriftclock.toml dco|div --corner C`.

set here [file dirname [file normalize [info script]]]
set corner_temperature {typ 25.0 slow 105.0 fast -40.0}
set design_frequency 3.75e9

# TDC figures from the README's table, because the tdc bench costs about 17 CPU-minutes a corner
# Step and skew of each corner come from the tdc bench of the converter whose samplers hold their
# decisions in the sense amplifiers (signoff sim at each corner, schematic).
set tdc_step {typ 8.31e-12 slow 12.37e-12 fast 6.591e-12}
set tdc_skew {typ -0.99e-12 slow 11.82e-12 fast 1.70e-12}

# Read the printed figures
set dco {}
set release {}
foreach path $argv {
    set handle [open $path r]
    while {[gets $handle line] >= 0} {
        if {[regexp {^dco (\w+) temp=(-?\d+): (.*)$} $line -> corner temperature figures]} {
            foreach pair [split $figures ,] {
                lassign [split [string trim $pair] =] name value
                dict set dco $corner $temperature $name $value
            }
        } elseif {[regexp {^div (\w+): .*release_delay_ps=([0-9.]+)} $line -> corner value]} {
            dict set release $corner [expr {$value * 1e-12}]
        }
    }
    close $handle
}

# Interpolate a figure to the corner's own temperature
proc at_temperature {dco corner name temperature} {
    set cold [dict get $dco $corner -40 $name]
    set hot [dict get $dco $corner 105 $name]
    return [expr {$cold + ($hot - $cold) * ($temperature + 40.0) / 145.0}]
}

set entries {}
foreach corner {typ slow fast} {
    if {![dict exists $dco $corner -40] || ![dict exists $dco $corner 105] || ![dict exists $release $corner]} {
        error "corner $corner: dco at -40 and 105 degrees and div figures are needed"
    }
    set temperature [dict get $corner_temperature $corner]

    # Move from the dco bench's mid code (coarse 15) to the plant's (coarse 16) along 1/f^2
    set f15 [expr {[at_temperature $dco $corner f_mid_ghz $temperature] * 1e9}]
    set k_coarse [expr {-[at_temperature $dco $corner coarse_mean_mhz $temperature] * 1e6}]
    set f_mid [expr {1.0 / sqrt(1.0 / ($f15 * $f15) - 2.0 * $k_coarse / pow($design_frequency, 3))}]
    set k_acq [expr {-[at_temperature $dco $corner acq_mhz $temperature] * 1e6}]
    set k_fine [expr {-[at_temperature $dco $corner fine_khz $temperature] * 1e3}]
    set carry [at_temperature $dco $corner fine_carry_lsb $temperature]
    set drift [expr {([dict get $dco $corner 105 f_mid_ghz] - [dict get $dco $corner -40 f_mid_ghz]) * 1e9 / 145.0}]

    lappend entries [format {  "%s": {
    "temp0": %.1f,
    "f_mid": %.6e,
    "k_coarse": %.6e,
    "k_acq": %.6e,
    "k_fine": %.6e,
    "fine_carry": %.6f,
    "drift": %.6e,
    "tdc_step": %.4e,
    "tdc_offset": %.4e,
    "release_delay": %.4e
  }} $corner $temperature $f_mid $k_coarse $k_acq $k_fine $carry $drift \
        [dict get $tdc_step $corner] [dict get $tdc_skew $corner] [dict get $release $corner]]
}

set out [open [file join $here corner_parameters.json] w]
puts $out "\{\n  \"generated\": \"by tests/cases/corner_parameters.tcl from the dco and div benches of signoff sim at each corner (schematic) and the README's TDC figures\","
puts $out [join $entries ",\n"]
puts $out "\}"
close $out
puts "corner_parameters: wrote [llength $entries] corners"
