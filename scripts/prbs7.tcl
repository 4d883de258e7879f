#!/usr/bin/env tclsh
# PRBS7 source writer
#
# Usage: tclsh scripts/prbs7.tcl > benches/prbs7.inc
# One period of x^7 + x^6 + 1, 127 bits, written by scripts/prbs.tcl.

source [file join [file dirname [info script]] prbs.tcl]
prbs_write 7 6 127
