"""putik bench support: ngspice runs and the project's own measurements."""
