# Benches

One folder a block (architecture 12.5): benches/NAME/ holds the block's ngspice decks, and
its README.md lists what each deck prints and how it measures it. The block's configuration
signoff/NAME.toml names each deck as a [[bench]].

| folder | block | README |
|---|---|---|
| ota/ | two-stage Miller OTA (`ota vdd vss inp inn out en`) | benches/ota/README.md |
| comparator/ | uncompensated two-stage comparator (`comparator vdd vss inp inn out en`) | benches/comparator/README.md |

Every deck is a plain ngspice deck with a title line that instantiates its cell by name and
echoes "name = number" in the unit its name ends with. No deck holds a corner value, a model
path or the netlist: signoff supplies them (`signoff sim signoff/NAME.toml BENCH [--schematic]
[--corner C]`).
