* The cells of bench startup