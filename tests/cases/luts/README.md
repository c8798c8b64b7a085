These tables were written by `python -m gaintk.sizing.sweep --slice` (nfet_01v8_lvt at tt and ss on a coarse grid) for the tests.
