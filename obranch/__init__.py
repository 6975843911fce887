"""obranch: graded full-custom layout labs on SKY130 (branch-based logic)."""
