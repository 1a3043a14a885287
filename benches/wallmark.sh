#!/bin/sh
# Writes the wall clock (seconds since the epoch, to the nanosecond) to the file named by $1: the rate bench's
# marks, called from its deck through ngspice's shell command (whose own '>' would take the redirection).
date +%s.%N > "$1"
