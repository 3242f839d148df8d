Logs of the offset budget deck. two_devices.log holds the first two devices of
a run at tt (make netlists, scripts/offset_budget.py) with that run's final
check appended; cut_short.log ends after the first device's threshold step;
garbled.log has a figure with a stray character.
