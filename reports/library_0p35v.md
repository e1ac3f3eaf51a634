# Library at tt_0p35v

Made by `python3 -m glimmerdelay library --config config/library.toml`. This file is written by `python3 -m glimmerdelay report`.

The Liberty of this corner is set aside: the timed-path bench of `build/library` measured -10.61% (chain SL rise, no wire) against its bound of 10%, so the file carries the suffix `.path_miss`, and signoff judged no table of it. The bench's report gives every case.
