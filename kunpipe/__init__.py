"""kunpipe converter model and benches."""
