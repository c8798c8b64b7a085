# Device sizing from gm/ID tables
