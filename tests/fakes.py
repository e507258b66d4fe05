from session import Session


class FakeSession:
    """Stands for an ngspice session that answers every command with the same text."""

    figures = Session.figures

    def __init__(self, reply):
        self.reply = reply
        self.sent = []

    def command(self, text):
        self.sent.append(text)
        return self.reply
