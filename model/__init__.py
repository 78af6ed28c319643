"""Temperature models of the sensor."""
