"""Magic Tcl writers for veegrid cells."""
