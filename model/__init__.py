"""Error and noise model of the self-clocked OTA-C sigma-delta modulator."""
