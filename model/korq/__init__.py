"""Korq resonator model: ring-down fit and trim pick."""
