"""One module a cell; each has NAME, PORTS and draw()."""
