"""One measurement procedure per arc kind. Each module's build() returns a Job: one ngspice deck (one run
folder) with the keys it echoes and a post() that turns the parsed numbers into JSON-ready results."""
