Row driver leakage at ff_hot
============================

The row driver was doubled to 8/4 um for the long pass gates on the word line,
and its buffer to 2/1 um, all at L 0.15 um. ``signoff sim signoff/fagus.toml
read_timing --corner ff_hot --samples 0`` then drew 825 fJ from the decoder's
supply over the 8 ns read frame, against 406 fJ at tt. Most of it was the off
pull-ups of the 15 rows that stay low, since pfet_01v8 at L 0.15 um leaks about
180 nA/um at ff_hot (design-failure note 'Phase drivers').

The driver and buffer pull-ups were moved to L 0.2 um. The same run on the
final cells printed decoder_energy_fj = 535.8 at ff_hot and 411.7 at tt.
