# kaoringstamp
