"""newel-sram design helpers."""
