# mentank

mentank is a 2.4 GHz differential LC oscillator hard macro for IHP SG13G2 at 1.2 V.
