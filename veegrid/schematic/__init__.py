"""Schematic capture views of the cell descriptions."""
