"""Real-number model of the converter and the decks that set its parameters."""
