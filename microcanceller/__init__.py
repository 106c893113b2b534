"""Microcanceller: passive TX-leak canceller and inverter LNTA in IHP SG13G2."""
