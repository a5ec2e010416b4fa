"""urbsar measurement and model code."""
