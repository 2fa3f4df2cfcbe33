"""cocotb test modules of the MDLL's logic (rtl/) and the pure helpers that judge them; bench rtl
(benches/rtl.py) runs them on Icarus."""
