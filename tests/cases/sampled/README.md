# Held-sample cases

Every `.txt` file in this folder and in `wake_first/` and `wake_last/` is written by `make_cases.py`, which is run from this folder. The files are the waveform format of ngspice's wrdata with `set wr_singlescale` and `set wr_vecnames`, which has no room for a comment line.
