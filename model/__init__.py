"""Error and noise model of the hodsar column: its equations (equations), the block runs that give its
parameters (blocks), and its two command benches (bench)."""
