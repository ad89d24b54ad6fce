"""Phase-domain model of the Blequa loop."""
