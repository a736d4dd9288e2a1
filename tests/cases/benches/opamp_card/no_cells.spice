* no cells: the probes instantiate none
