[library]
cells = ["bias"]
schematic = "analog/{cell}.sp"
