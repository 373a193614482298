# Corner-table cases

`two_corners.toml` is a small locked specification with a typical corner that names no resistor or capacitor section and a slow one that names both. Each other file differs from it in one place: `no_vdd.toml` drops the slow supply, `vdd_word.toml` gives it as a word, `no_ibias.toml` replaces the reference current by another parameter, `named_twice.toml` names both corners tt, and `garbled.toml` holds a line that is not TOML. `no_corner.toml` has no corner at all.
