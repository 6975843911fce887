"""One small module per tool; each returns a structured result (see common.Check)."""
