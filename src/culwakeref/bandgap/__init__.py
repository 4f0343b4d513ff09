"""The current-mode (Banba) bandgap: parameters, device list and views."""
