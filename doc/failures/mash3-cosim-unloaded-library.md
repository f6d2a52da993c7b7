# mash3: a missing d_cosim library does not stop ngspice

A deck that named a library path that did not exist ran to the end and exited with code 0. The log held `Cannot open shared library` and `d_cosim failed to load simulation binary`, and the five ratio bits stayed low for the whole run. None of these lines matches the fatal patterns of `bench/spicerun.py`, so `run_deck` passed the run.

`cosim.mash_lines` now refuses to write the lines when the library file is absent, and `cosim.check_log` raises on either message. A bench that uses the modulator must call `check_log` on the log that `run_deck` returns. The test `test_log_with_unloaded_library_fails` keeps a log of such a run in `tests/cases/mash_unloaded.log`.
