"""Magic Tcl writer, layout primitives and cells."""
