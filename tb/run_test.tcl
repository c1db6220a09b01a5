#!/usr/bin/env tclsh
# Tests of the figure reader in tb/run.tcl

source [file join [file dirname [info script]] run.tcl]

set errors 0

proc expect_value {text name value} {
    global errors
    if {[catch {figure $text $name} result] || $result ne $value} {
        puts "wrong: '$name' in [list $text] gave '$result', expected $value"
        incr errors
    }
}

proc expect_error {text name} {
    global errors
    if {![catch {figure $text $name} result]} {
        puts "wrong: '$name' in [list $text] gave '$result', expected an error"
        incr errors
    }
}

# known answers
expect_value "700 calibrations\nfailures = 12\n" failures 12
expect_value "reset_unknowns = 0" reset_unknowns 0
expect_value "failures = 3\nreset_unknowns = 7" reset_unknowns 7

# missing, repeated and garbled lines
expect_error "" failures
expect_error "FAIL at 10 ns: DONE late\n" failures
expect_error "failures = 1\nfailures = 0\n" failures
expect_error "failures = \n" failures
expect_error "failures = x\n" failures
expect_error "failures = -2\n" failures
expect_error "old_failures = 0\n" failures

puts "run_test_errors = $errors"
exit [expr {$errors > 0}]
