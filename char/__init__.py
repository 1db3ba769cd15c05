"""ngspice characterisation of the llsc cells: Ioff sweep, functional gate, arc measurements, Liberty writer."""
