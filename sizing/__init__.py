"""Sizing of the FDSFI OTA from gm/ID tables of the kit's models."""
