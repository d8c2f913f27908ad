# Column bench: ngspice lowers the case of variables

The per-element lines of the column bench first printed "stressed n1" and "offset before -21 mv". The ngspice `set` command lowers the case of the value that it stores, while `echo` keeps the case of its own text. The deck now stores mixed-case text with `setcs`, which keeps it as written.
