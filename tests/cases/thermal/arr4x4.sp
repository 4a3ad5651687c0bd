* arr4x4: hand-written stand-in for the `ovarray array` netlist (16 units, Nx=1, rppd base ballast)
.subckt arr4x4 C B E SUB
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
XQ8 c b8 e sub npn13G2 Nx=1
XR8 B b8 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ9 c b9 e sub npn13G2 Nx=1
XR9 B b9 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ10 c b10 e sub npn13G2 Nx=1
XR10 B b10 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ11 c b11 e sub npn13G2 Nx=1
XR11 B b11 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ12 c b12 e sub npn13G2 Nx=1
XR12 B b12 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ13 c b13 e sub npn13G2 Nx=1
XR13 B b13 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ14 c b14 e sub npn13G2 Nx=1
XR14 B b14 sub rppd w=1e-6 l=38e-6 m=1 b=0
XQ15 c b15 e sub npn13G2 Nx=1
XR15 B b15 sub rppd w=1e-6 l=38e-6 m=1 b=0
.ends arr4x4
