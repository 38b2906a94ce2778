# Model parameter cases

Result files in the form that the decks in benches/model write, one for each deck, with values written by hand near those of a run at tt. The tests of tools/model_params.py read them as a complete set and then spoil one line at a time.
