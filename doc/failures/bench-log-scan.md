# Bench took a node name for an ngspice error

The first search run finished its transient, and then the bench failed it because the log scan matched "error" case-insensitively, and the search's error output is a node of that name in ngspice's operating-point listing. The scan now looks for ngspice's own "Error" or "ERROR" at the start of a line, a singular matrix, or a time step too small.
