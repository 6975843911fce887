"""Bad input: the script writes a file named .gds that is not GDS."""
with open("inv_1.gds", "w") as f:
    f.write("hello")
