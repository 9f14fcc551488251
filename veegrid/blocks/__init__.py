"""dac10 and its sub-blocks, one description each for schematic and layout."""
