package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_parameters.tcl]

proc rounded {values} { lmap value $values {format %.6f $value} }

test model-1.1 {integrator of gain 10 sampling half its feedback capacitance} {
    rounded [::lisdra::integrator_transfer 20 0.5]
} {0.869565 0.043478}

test model-1.2 {gain and ratio are not interchangeable} {
    rounded [::lisdra::integrator_transfer 26 0.53]
} {0.928780 0.024671}

test model-1.3 {a very high gain transfers all and loses nothing} {
    rounded [::lisdra::integrator_transfer 200 0.53]
} {1.000000 0.000000}

test model-1.4 {settled share after three time constants} {
    format %.6f [::lisdra::settled_fraction 1.0 3.0]
} 0.950213

test model-1.5 {settled share is not window over tau swapped} {
    format %.6f [::lisdra::settled_fraction 3.0 1.0]
} 0.283469

test model-2.1 {plusargs from block figures} {
    ::lisdra::model_plusargs {retention 0.99999 tau_a2_us 0.5 int1_error_mv 4.5 int2_gain_db 20
        offset_mv 2.5 noise_estimate_uv 660} 0.5 3.0
} {gain1=0.997521 leak1=1e-05 error1=0.0045 gain2=0.869565 leak2=0.0434783 offset=0.0025 noise=0.00066}

test model-2.2 {a state that grows gives a negative leak} {
    lindex [::lisdra::model_plusargs {retention 1.0002 tau_a2_us 0.5 int1_error_mv 0 int2_gain_db 20
        offset_mv 0 noise_estimate_uv 660} 0.5 3.0] 1
} leak1=-0.0002

test model-2.3 {without A2's time constant the transfer is complete} {
    lindex [::lisdra::model_plusargs {retention 0.99999 int1_error_mv 0 int2_gain_db 20
        offset_mv 0 noise_estimate_uv 660} 0.5 3.0] 0
} gain1=1

test model-3.1 {a missing figure fails} -body {
    ::lisdra::model_plusargs {retention 0.99999 tau_a2_us 0.5 int1_error_mv 4.5 int2_gain_db 20 offset_mv 2.5} 0.5 3.0
} -returnCodes error -result {no figure noise_estimate_uv for the model}

test model-3.2 {a garbled figure fails} -body {
    ::lisdra::model_plusargs {retention 0.99999 tau_a2_us 0.5 int1_error_mv 0 int2_gain_db 2O
        offset_mv 2.5 noise_estimate_uv 660} 0.5 3.0
} -returnCodes error -result {figure int2_gain_db '2O' is not a number}

test model-3.3 {a time constant of zero fails} -body {
    ::lisdra::settled_fraction 0 3.0
} -returnCodes error -match glob -result {time constant '0'*}

test model-3.4 {a capacitance ratio of zero fails} -body {
    ::lisdra::integrator_transfer 20 0
} -returnCodes error -match glob -result {capacitance ratio must be positive*}

cleanupTests
