"""gm/ID sizing, layout and benches for low-supply current-mode blocks on SKY130."""

__version__ = "0.1.0"
