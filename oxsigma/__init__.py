"""OxSigmaPredict: mismatch characterisation of sky130_fd_sc_hd cells into LVF Liberty."""
