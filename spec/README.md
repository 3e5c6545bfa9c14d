# Spec files

Spec files are Tcl dicts read by the sizing tool, one per converter. The first, tdc16.spec, comes with the spec reader.
