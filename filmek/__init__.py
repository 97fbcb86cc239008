"""FILMEK: lookup-table sizing, netlists and tiled layouts of thick-oxide analog blocks on SKY130."""
