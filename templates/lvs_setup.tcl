source {@SETUP@}

# parasitic capacitors have no schematic counterpart
ignore class c
