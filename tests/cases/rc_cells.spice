* no cells: the deck holds its own resistor and capacitor
