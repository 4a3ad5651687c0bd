* arr1x8: hand-written stand-in for the `ovarray array` netlist (8 units, Nx=1, rppd base ballast)
.subckt arr1x8 C B E SUB
XQ0 c b0 e sub npn13G2 Nx=1
XR0 B b0 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ1 c b1 e sub npn13G2 Nx=1
XR1 B b1 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ2 c b2 e sub npn13G2 Nx=1
XR2 B b2 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ3 c b3 e sub npn13G2 Nx=1
XR3 B b3 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ4 c b4 e sub npn13G2 Nx=1
XR4 B b4 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ5 c b5 e sub npn13G2 Nx=1
XR5 B b5 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ6 c b6 e sub npn13G2 Nx=1
XR6 B b6 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ7 c b7 e sub npn13G2 Nx=1
XR7 B b7 sub rppd w=1e-6 l=38e-6 m=1 b=0
.ends arr1x8
