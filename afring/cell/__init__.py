"""Cell playback and Liberty"""
