"""Loop model, sinc3 model, spectrum code and the sizing study of the modulator."""
