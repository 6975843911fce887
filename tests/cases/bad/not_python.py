This is a lab report, not a Python script.
  It has prose in it.
