"""Device characterisation: gm/ID tables of the kit transistors and their lookup."""
