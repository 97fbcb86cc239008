# Hand-written for the resistor tests, in the layout that filmek luts writes, Ohm of one unit by length.
lengths = [1.0, 2.0, 4.0]  # um

[tt]
passives = "nom"
"27" = [1000.0, 2000.0, 4400.0]
"-40" = [900.0, 1800.0, 4000.0]

[ss]
passives = "high"
"27" = [1200.0, 2500.0, 5000.0]
