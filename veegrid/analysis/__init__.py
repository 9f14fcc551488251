"""Measurements made on simulator output."""
