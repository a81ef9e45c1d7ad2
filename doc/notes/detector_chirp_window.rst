========================================
Trip bench sweep missed mismatch samples
========================================

Two of 30 mismatch runs of ``detector_trip`` failed, one with cmp high
before the sweep and one with cmp high after it (``signoff sim``, tt, 30
samples, schematic, sweep fixed at 225 to 275 MHz).

Cause. Mismatch in the filter moves the cut-off of code 9 in test mode from
219 to 264 MHz, 4.1% sigma (same run, printed as ``test_cutoff_hz``). The
trip lies near each sample's own cut-off, so a fixed sweep of 10% either
side of 250 MHz missed the slowest samples. The trim absorbs this spread,
but it uses up part of the code range.

Fix. The deck measures the test-mode cut-off after its AC run and sweeps
10% either side of it. The post script reads the slope and the test-mode
loss at the trip frequency instead of at 250 MHz, because the slope of one
code changes by 12% over that spread. All 30 runs now find both trips.
