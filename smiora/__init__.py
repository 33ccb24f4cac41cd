"""Smiora measurement scripts run by the benches after ngspice."""
