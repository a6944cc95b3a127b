# Schematic plots

The PNG files here are plots of the six leaf schematics in `xschem/`, made by xschem's own PNG
export. They are generated files, committed so that you can read the circuits without
xschem. After you change a schematic, run `make schematic-png` to write them again. It needs
an X display, which it takes from xvfb (`apt-get install -y xvfb`), and CI does not run it.

| plot | cell |
|---|---|
| `bamps_preamp.png` | charge preamplifier with the current-conveyor feedback |
| `bamps_shaper.png` | current-mode shaper, with its trim reference, cascode bias and beta replica |
| `bamps_outbuf.png` | output stage, the PMOS source follower and its own current reference |
| `bamps_bias.png` | PTAT bias core, its start-up and the vcas generator |
| `bamps_prebias.png` | the preamplifier's bias filters and clamp reference |
| `bamps_calcap.png` | test-charge capacitor |

Each device carries its sizes from the kit's symbol and a short note with the reason for
them. Resistors show the kit's nominal value, capacitors the value from the kit's formula.
