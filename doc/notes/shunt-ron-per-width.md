# Shunt on resistance per width

The first sizes (2 x 500 um for the far TX stack, 250 um for the far RX shunt) assumed an Ron times W of about 600 ohm um. The kit's nfet_01v8 at L = 0.15 um, Vgs = 1.8 V and tt gives 765 ohm um at 6.4 um fingers, and 1073 ohm um at ss_hot, so those sizes give a 3.1 ohm stack and a 3.1 ohm RX unit at tt.

The devices were resized from the per-width tables to 2 x 680 um and 320 um, first drawn with 100 and 50 fingers and now with 16 and 10 (doc/notes/extraction-time.md). With 100 and 50 fingers the TX unit measured 2.40 ohm and the RX unit 2.37 ohm at tt, DC blocks included. The finger width changes Ron times W by about 2% between 2 um and 6.4 um, so the wider finger is kept.
