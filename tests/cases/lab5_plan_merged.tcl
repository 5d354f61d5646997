# Lab 5 planted fault: the aggressor's rail merged with the PUF rail. The pair's pins
# are strapped to the logic rail at its tap, its own rail is gone; the decap stays.
puf_rail merged
decap    1
text     "PUF rail merged with the aggressor's logic rail (decap kept)"
