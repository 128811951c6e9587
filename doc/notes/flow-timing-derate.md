# Timing derate in the flow's SDC

## Symptom

The first run of `flow/sar_flow.sh` stopped in synthesis, at the first OpenROAD step (synth_odb), with `[ERROR STA-0110] only one of -early and -late can be specified` on the derate line of flow/constraint.sdc.

## Cause

The SDC gave the on-chip-variation derate in one command, `set_timing_derate -early 0.95 -late 1.05`. OpenSTA, which reads the SDC at every step of the flow, takes exactly one of -early and -late in each `set_timing_derate` command.

## Fix

The derate is now set by two commands, one with `-early 0.95` and one with `-late 1.05`, both computed from `derate_pct` in the SDC. Without -cell_delay or -net_delay, each applies to cell and net delays alike. The flow's written SDCs (for example 6_final.sdc) carry both lines, and the slack report reads `derate_pct` back from the same file, so the printed `derate_pct` is the one the slacks were timed with.
