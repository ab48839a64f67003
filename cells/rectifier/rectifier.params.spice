* Written by raigm from cells/rectifier/sizing.toml; do not edit.
.param ibias=40n
