"""Post-processing of Artrise simulation records."""
