"""levelstamp: measurements and sizing tables of the SPAD time-to-digital channel."""
