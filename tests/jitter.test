# ============================================================================
# jitter.test    known answers for the .noise jitter estimate
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# constant density d from 1 Hz to 1 THz, and K/f power from f0 to f1
proc white {density} {
    lmap exponent {0 1 2 3 4 5 6 7 8 9 10 11 12} {list [expr {10.0 ** $exponent}] $density}
}
proc flicker {density_at_1hz f0 f1} {
    set spectrum {}
    for {set f $f0} {$f <= $f1 * 1.0001} {set f [expr {$f * 10.0}]} {
        lappend spectrum [list $f [expr {$density_at_1hz / sqrt($f)}]]
    }
    return $spectrum
}

# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
test spectrum-columns {input-referred and output columns of a wrdata file} -body {
    set path [file join $cases jitter_spectrum.txt]
    list [near [lindex [measure::read_spectrum $path 1] 3 1] 1e-7 1e-9] \
         [near [lindex [measure::read_spectrum $path 3] 3 1] 1e-3 1e-9]
} -result {1 1}

test spectrum-falling {frequencies must rise} -body {
    measure::read_spectrum [file join $cases jitter_spectrum_falling.txt] 1
} -returnCodes error -match glob -result {*do not rise*}

test spectrum-garbled {a word among the numbers fails} -body {
    measure::read_spectrum [file join $cases garbled.txt] 1
} -returnCodes error -match glob -result {*not a number*}

test spectrum-missing {a missing file fails} -body {
    measure::read_spectrum [file join $cases no_such_spectrum.txt] 1
} -returnCodes error -match glob -result {*no data file*}

test spectrum-power-law {power density between points follows a power law} -body {
    # density 1 uV at 1 Hz, 0.1 uV at 100 Hz: power falls as 1/f
    near [measure::spectrum_psd {{1 1e-6} {100 1e-7}} 10.0] 1e-13 1e-9
} -result 1

test spectrum-outside {a frequency beyond the spectrum fails} -body {
    measure::spectrum_psd {{1 1e-6} {100 1e-7}} 200.0
} -returnCodes error -match glob -result {*outside*}

# ----------------------------------------------------------------------------
# Noise at a decision
# ----------------------------------------------------------------------------
test decision-white {white density over a 30 ns decision: d^2 / (2 delay)} -body {
    # 100 nV/rtHz: 408.2 uV; a bandwidth of 1/delay would read 577 uV
    near [measure::decision_noise_v [white 100e-9] 1.0 30e-9] 408.248e-6 0.005
} -result 1

test decision-file {the file's input-referred column gives the same} -body {
    set spectrum [measure::read_spectrum [file join $cases jitter_spectrum.txt] 1]
    near [measure::decision_noise_v $spectrum 1.0 30e-9] 408.248e-6 0.005
} -result 1

test decision-longer {twice the delay, half the noise power} -body {
    set short [measure::decision_noise_v [white 100e-9] 1.0 30e-9]
    set long [measure::decision_noise_v [white 100e-9] 1.0 60e-9]
    near [expr {$short / $long}] [expr {sqrt(2.0)}] 0.005
} -result 1

test decision-flicker {1/f power integrates to K ln(f1 / f_low)} -body {
    # K = 1e-12 V^2 from 2 Hz to 1 kHz, the decision far faster: 2.493 uV
    near [measure::decision_noise_v [flicker 1e-6 1.0 1e3] 2.0 1e-12] \
        [expr {sqrt(1e-12 * log(1e3 / 2.0))}] 0.002
} -result 1

test decision-low-outside {the lower frequency must lie inside the spectrum} -body {
    measure::decision_noise_v [white 100e-9] 0.1 30e-9
} -returnCodes error -match glob -result {*outside the spectrum*}

test decision-no-delay {a delay that is not positive fails} -body {
    measure::decision_noise_v [white 100e-9] 1.0 0.0
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Charge over a window
# ----------------------------------------------------------------------------
test window-white {white current over a window: d^2 T / 2} -body {
    near [measure::window_charge_c [white 1e-13] 1.0 256e-6] 1.13137e-15 0.005
} -result 1

test window-slow {noise far below 1/T integrates whole: T d sqrt(f1 - f0)} -body {
    # 1 to 10 Hz against a 256 us window
    set spectrum {{1.0 1e-12} {10.0 1e-12}}
    near [measure::window_charge_c $spectrum 1.0 256e-6] [expr {256e-6 * 1e-12 * 3.0}] 0.001
} -result 1

test window-mean {mean of two spectra adds their power} -body {
    set mean [measure::mean_spectrum {{1 3e-13} {10 3e-13}} {{1 4e-13} {10 4e-13}}]
    near [lindex $mean 0 1] [expr {sqrt(12.5) * 1e-13}] 1e-9
} -result 1

test window-mean-frequencies {spectra on other frequencies fail} -body {
    measure::mean_spectrum {{1 3e-13} {10 3e-13}} {{1 4e-13} {20 4e-13}}
} -returnCodes error -match glob -result {*differ in frequency*}

# ----------------------------------------------------------------------------
# Trip noise of the model
# ----------------------------------------------------------------------------
test trip-equal {equal noise at both trips is the trip noise} -body {
    near [measure::trip_noise_v 300e-6 300e-6 0.0 2e-12 8] 300e-6 1e-9
} -result 1

test trip-high-only {H trips count 32 of the 62 terms} -body {
    near [measure::trip_noise_v 1.0 0.0 0.0 2e-12 8] [expr {sqrt(32.0 / 62.0)}] 1e-9
} -result 1

test trip-order {H and L swapped give another answer} -body {
    set forward [measure::trip_noise_v 200e-6 100e-6 0.0 2e-12 8]
    set swapped [measure::trip_noise_v 100e-6 200e-6 0.0 2e-12 8]
    list [near $forward [expr {sqrt((32 * 4e-8 + 30 * 1e-8) / 62.0)}] 1e-9] \
         [near $swapped [expr {sqrt((32 * 1e-8 + 30 * 4e-8) / 62.0)}] 1e-9]
} -result {1 1}

test trip-charge {window charge over Cf is spread over the 62 terms} -body {
    set charge [expr {sqrt(62.0) * 100e-6 * 2e-12}]
    near [measure::trip_noise_v 0.0 0.0 $charge 2e-12 8] 100e-6 1e-9
} -result 1

test trip-negative {a negative noise figure fails} -body {
    measure::trip_noise_v -1e-4 1e-4 0.0 2e-12 8
} -returnCodes error -match glob -result {*not a magnitude*}

test trip-periods {periods must be a count} -body {
    measure::trip_noise_v 1e-4 1e-4 0.0 2e-12 8.5
} -returnCodes error -match glob -result {*not a count*}

test trip-window {100 uV at 25 mV/us: 4 ns a trip, 31.5 ns a window} -body {
    near [measure::window_jitter_s 100e-6 2.5e4 8] [expr {sqrt(62.0) * 4e-9}] 1e-9
} -result 1

# ----------------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------------
test words-known {mean 4096, rms 1.118, 11.84 bits} -body {
    set result [measure::effective_bits [measure::read_words [file join $cases jitter_words.txt] 8]]
    list [near [dict get $result mean] 4096.0 1e-9] [near [dict get $result rms] 1.118034 1e-6] \
         [near [dict get $result bits] 11.83904 1e-6]
} -result {1 1 1}

test words-half {words spread by 0.7071 around 4096: 12.5 bits} -body {
    dict get [measure::effective_bits {4095 4096 4097 4096}] bits
} -result 12.5

test words-count {a record short of its count fails} -body {
    measure::read_words [file join $cases jitter_words.txt] 9
} -returnCodes error -match glob -result {*8 words, not 9*}

test words-garbled {a garbled word fails} -body {
    measure::read_words [file join $cases jitter_words_garbled.txt] 4
} -returnCodes error -match glob -result {*not a word*}

test words-overflow {an overflow fails} -body {
    measure::read_words [file join $cases jitter_words_overflow.txt] 3
} -returnCodes error -match glob -result {*not a word: overflow*}

test words-missing {a missing record fails} -body {
    measure::read_words [file join $cases no_such_words.txt] 8
} -returnCodes error -match glob -result {*no word list*}

test words-flat {words that do not spread give no figure} -body {
    measure::effective_bits {4096 4096 4096}
} -returnCodes error -match glob -result {*do not spread*}

# ----------------------------------------------------------------------------
# Poly resistor noise
# ----------------------------------------------------------------------------
test thermal-known {319 kOhm at 27 C makes 72.76 nV/rtHz} -body {
    set gain [expr {319345.0 / (1e12 + 319345.0)}]
    list [near [measure::thermal_ratio 72.756e-9 $gain 1e12 27.0] 1.0 0.001] \
         [near [measure::thermal_ratio 36.378e-9 $gain 1e12 27.0] 0.5 0.001]
} -result {1 1}

test thermal-cold {the same density at 0 C is above 4kTR} -body {
    set gain [expr {319345.0 / (1e12 + 319345.0)}]
    near [measure::thermal_ratio 72.756e-9 $gain 1e12 0.0] [expr {sqrt(300.15 / 273.15)}] 0.001
} -result 1

test thermal-gain {a feed gain of one or more fails} -body {
    measure::thermal_ratio 72.756e-9 1.0 1e12 27.0
} -returnCodes error -match glob -result {*not between 0 and 1*}

# ----------------------------------------------------------------------------
# Model and counter
# ----------------------------------------------------------------------------
# 1 mV at each trip on 25 mV/us is 40 ns; a window of eight periods moves by
# sqrt(62) x 40 ns, 5.04 clock cycles, 5.06 with the counter's quantisation.
# A model that drew its noise at one threshold only would read 3.6.
test model-window {the model's words spread as the 62 terms say} -body {
    set folder [file join [temporaryDirectory] jitter_model]
    file mkdir $folder
    set sources [lmap file {benches/jitter_tb.sv model/goomho_model.sv rtl/goomho_counter.sv} {
        file join $root $file
    }]
    exec iverilog -g2012 -o [file join $folder tb.vvp] -s jitter_tb \
        -P jitter_tb.TRIP_NOISE_V=1e-3 -P jitter_tb.WORDS=400 {*}$sources
    exec vvp -n [file join $folder tb.vvp] > [file join $folder words.txt]
    set result [measure::effective_bits [measure::read_words [file join $folder words.txt] 400]]
    list [near [dict get $result mean] 4096.0 0.001] [near [dict get $result rms] 5.056 0.1]
} -cleanup {
    file delete -force $folder
} -result {1 1}

cleanupTests
