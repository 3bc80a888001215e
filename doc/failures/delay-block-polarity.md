# Delay line: both load blocks at the same edge sense

An nmos load capacitor slows a falling node more than a rising one, so a node's load delays
one clock edge more than the other. The line splits its loads into blocks a and b that must
see opposite edge senses, so that every load in a has a twin in b that slows the other
edge. A prototype with five loaded nodes per block and one unloaded inverter between the
blocks put six inversions between a node and its twin, so both blocks slowed the same edge.
The delay bench at `tt` (schematic prototype) showed a duty shift of 8.5 % and steps of up to
11.7 ps where the rising and falling steps should have matched.

The fix is an even number of loaded nodes per block with the unloaded `mid` inverter, which
puts an odd number of inversions between twins. With eight nodes per block the duty shift
fell to about 1 %.
