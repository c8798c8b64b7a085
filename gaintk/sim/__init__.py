# Simulation and measurements
