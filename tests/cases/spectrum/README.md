# Spectrum cases

Records that the spectrum tests read through the command line. `truncated.txt` holds 63 of the 64 points of a 0.3 V tone at 31/64 of fs about 0.6 V, `garbled.txt` holds all 64 points of the same tone with line 41 made no number, and `empty.txt` is empty.
