* arr1x2: hand-written stand-in for the `ovarray array` netlist (2 units, Nx=1, rppd base ballast)
.subckt arr1x2 C B E SUB
XQ0 c b0 e sub npn13G2 Nx=1
XR0 B b0 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ1 c b1 e sub npn13G2 Nx=1
XR1 B b1 sub rppd w=1e-6 l=38e-6 m=1 b=0
.ends arr1x2
