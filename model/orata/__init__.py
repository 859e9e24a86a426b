"""ORATA: code assembly, bench measurements and the behavioural model of the channel."""
