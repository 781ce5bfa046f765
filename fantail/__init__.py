"""fantail-hold measurement and post-processing."""
