# OpenSTA: read a written Liberty (and, when given, a netlist, SPEF, SDF)
read_liberty {{LIB}}
puts "DOCAP-STA-READ-OK"
