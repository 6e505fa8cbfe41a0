"""nac130: an MCML + CMOS standard-cell library for SKY130, generated from data."""
