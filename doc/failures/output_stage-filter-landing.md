# Output stage: the filter's landing on a vss track

Seen in the first drawing of xcio: KLayout and Magic both reported met2 spacing (m2.2, 0.14 um) at about
(108.7, 71.8) um, where the met2 landing of xcio's top plate reached iout's spine line.

Cause: the landing ran at 0.7 of the plate's height, a y inside a channel between two rows. Every channel
holds a vss track that starts at the vss spine line, the first one, and the landing of iout, the second line,
passes over that start.

Fix: both landings of xcio run at `level(bands, 7)` and `level(bands, 8)`, inside the top two rows, where no met2
track runs. DRC is clean in both decks.
