#!/bin/sh
# Stands in for ngspice in the stepper's tests: every run stops as a whole-IP run does at a decision
echo "doAnalyses: TRAN:  Timestep too small; time = 2e-06, timestep = 1.25e-20: trouble with xip.xldo.xmyn"
echo "tran simulation(s) aborted"
exit 0
