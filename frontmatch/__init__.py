"""front-match: sizing and proof of the GPS L1 current-reuse inverter LNA."""
