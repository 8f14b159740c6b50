# Loop-full record refused at its own checkpoint

`benches/loop.py --record` refused a record that ended on its 400 ns checkpoint with "the record ends 400 ns after the step, the model comparison needs 400 ns". The bench compared the record's last time with `grid_at` plus 400 ns. Both sides carry rounding from ngspice, which substitutes a vector into a command line (`$&grid_at`, `$&check3`) with six significant digits. The checkpoint's stop time can therefore fall up to 0.5 ps before the exact one, and the `grid_at` read back from the log is off by up to 0.05 ps, so a record that stops on the checkpoint can read a fraction of a picosecond short of it.

The bench now takes the reach of a record from the `checkpoint = N` lines that the run echoes after each waveform is written, in whole nanoseconds, and compares that with the 400 ns the model comparison needs. The test is in `tests/test_loop.py`.
