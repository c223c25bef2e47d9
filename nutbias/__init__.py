"""Sizing and sign-off flow for nanoamp self-biased current references on SKY130."""

__version__ = "0.1.0"
