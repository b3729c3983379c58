"""ugateslice: regenerable logic test structures for IHP SG13G2."""
