"""letsample: measurement code for the sampling front end's benches (product code)."""
