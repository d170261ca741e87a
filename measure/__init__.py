"""Measurements on the converter's bench output."""
