# Reference pin load and comparator kickback

## Symptom

With 2 pF on the iref pin in the cal bench, the comparator returned dec = 1 for every trial, so
the high-range search ended at code 0, searched again, and raised cal_err. The replica tap sat
38 mV above the reference tap, which should read dec = 0.

## Cause

When the comparator clock rises, the input pair pulls charge from both inputs. The replica input
(inr) is fed through the tap switch and a 96 fF filter, and fell by about 280 mV. The reference
input, held by the 2 pF pin load, fell by about 55 mV. The difference swamped the input signal.

## Fix

The bench now loads iref with the 100 uA source and its 100 Mohm output resistance only. Note that
the kickback still differs between the two inputs. With a behavioural output stage whose replica
ratio is exact, the loop settled 7 % above the high-range target (code 30 where 25 was expected),
so the comparator's input filtering must be matched before the calibration rows can pass.
