"""netcorr: tests the unified RC/RLC interconnect model of Compact Distributed RLC Interconnect Models, Part IV against ngspice and OpenSTA."""
