"""Design scripts and measurement extractors of the ibazero reference buffer."""
